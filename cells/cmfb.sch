v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
cmfb.sch   switched-capacitor common-mode feedback
============================================================} -520 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS1AP l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=P1}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {small switches, little charge injection} -40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MPS1AP l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=VCM}
C {lab_pin.sym} -20 260 0 0 {name=l7 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
T {refresh, output plate to VCM} -40 335 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 0 0 0 {name=MNS1BP l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 580 30 0 1 {name=l10 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=P1}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 260 0 0 {name=MPS1BP l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 230 0 1 {name=l13 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 580 290 0 1 {name=l14 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 540 260 0 0 {name=l15 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 580 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {refresh, gate plate to VCMREF} 520 335 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 0 0 0 {name=MNS2AP l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1140 30 0 1 {name=l18 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1100 0 0 0 {name=l19 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=MPS2AP l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 230 0 1 {name=l21 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1140 290 0 1 {name=l22 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1100 260 0 0 {name=l23 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1140 260 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {refresh onto the output} 1080 335 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=MNS2BP l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l25 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1700 30 0 1 {name=l26 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1660 0 0 0 {name=l27 sig_type=std_logic lab=P2}
C {lab_pin.sym} 1700 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=MPS2BP l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 230 0 1 {name=l29 sig_type=std_logic lab=RBP}
C {lab_pin.sym} 1700 290 0 1 {name=l30 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 1660 260 0 0 {name=l31 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 1700 260 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {refresh onto VCMFB} 1640 335 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 0 0 0 {name=MNS1AN l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 -30 0 1 {name=l33 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 2260 30 0 1 {name=l34 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2220 0 0 0 {name=l35 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2260 0 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=MPS1AN l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 230 0 1 {name=l37 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 2260 290 0 1 {name=l38 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 2220 260 0 0 {name=l39 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2260 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=MNS1BN l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 1 {name=l41 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2820 30 0 1 {name=l42 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2780 0 0 0 {name=l43 sig_type=std_logic lab=P1}
C {lab_pin.sym} 2820 0 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=MPS1BN l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 230 0 1 {name=l45 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 2820 290 0 1 {name=l46 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2780 260 0 0 {name=l47 sig_type=std_logic lab=P1B}
C {lab_pin.sym} 2820 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 0 0 0 {name=MNS2AN l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 -30 0 1 {name=l49 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 3380 30 0 1 {name=l50 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3340 0 0 0 {name=l51 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3380 0 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 260 0 0 {name=MPS2AN l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 230 0 1 {name=l53 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 3380 290 0 1 {name=l54 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3340 260 0 0 {name=l55 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 3380 260 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 0 0 0 {name=MNS2BN l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3940 -30 0 1 {name=l57 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 3940 30 0 1 {name=l58 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 3900 0 0 0 {name=l59 sig_type=std_logic lab=P2}
C {lab_pin.sym} 3940 0 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 260 0 0 {name=MPS2BN l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3940 230 0 1 {name=l61 sig_type=std_logic lab=RBN}
C {lab_pin.sym} 3940 290 0 1 {name=l62 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 3900 260 0 0 {name=l63 sig_type=std_logic lab=P2B}
C {lab_pin.sym} 3940 260 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/cap_cmim.sym} 0 572 0 0 {name=CSP model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 0 542 0 1 {name=l65 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 0 602 0 1 {name=l66 sig_type=std_logic lab=VCMFB}
T {sense, 100 fF} -40 617 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 560 572 0 0 {name=CSN model=cap_cmim w=8.2u l=8.2u m=1 spiceprefix=X}
C {lab_pin.sym} 560 542 0 1 {name=l67 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 560 602 0 1 {name=l68 sig_type=std_logic lab=VCMFB}
C {sg13g2_pr/cap_cmim.sym} 1120 572 0 0 {name=CRP model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 542 0 1 {name=l69 sig_type=std_logic lab=RAP}
C {lab_pin.sym} 1120 602 0 1 {name=l70 sig_type=std_logic lab=RBP}
T {refresh, half the sense cap} 1080 617 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 572 0 0 {name=CRN model=cap_cmim w=5.8u l=5.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 542 0 1 {name=l71 sig_type=std_logic lab=RAN}
C {lab_pin.sym} 1680 602 0 1 {name=l72 sig_type=std_logic lab=RBN}
C {sg13g2_pr/cap_cmim.sym} 2240 572 0 0 {name=CF model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 542 0 1 {name=l73 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 2240 602 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {0.66 pF halves the CM loop gain} 2200 617 0 0 0.18 0.18 {}
C {iopin.sym} -500 -300 0 0 {name=p1 lab=OUTP}
C {iopin.sym} -500 -270 0 0 {name=p2 lab=OUTN}
C {iopin.sym} -500 -240 0 0 {name=p3 lab=VCM}
C {iopin.sym} -500 -210 0 0 {name=p4 lab=VCMREF}
C {iopin.sym} -500 -180 0 0 {name=p5 lab=VCMFB}
C {ipin.sym} -500 -150 0 0 {name=p6 lab=P1}
C {ipin.sym} -500 -120 0 0 {name=p7 lab=P1B}
C {ipin.sym} -500 -90 0 0 {name=p8 lab=P2}
C {ipin.sym} -500 -60 0 0 {name=p9 lab=P2B}
C {iopin.sym} -500 -30 0 0 {name=p10 lab=VDD}
C {iopin.sym} -500 0 0 0 {name=p11 lab=VSS}
