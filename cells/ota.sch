v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
ota.sch   two-stage Miller OTA, nmos input
============================================================} -520 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MB0A l=4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {bias diode, two units sink IBIAS} -40 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=MB0B l=4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 1 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 290 0 1 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 260 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 260 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 0 0 0 {name=MB1 l=4u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 30 0 1 {name=l10 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 540 0 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {one unit feeds the reference diode} 520 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 260 0 0 {name=MB3 l=16u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 230 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 290 0 1 {name=l14 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 540 260 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 580 260 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {W/L 1/16, about 70 nA to MB4} 520 305 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 0 0 0 {name=M4P1 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 30 0 1 {name=l18 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 1100 0 0 0 {name=l19 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1140 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {CMFB load, 4 units a side, 24 um2 each} 1080 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=M4P2 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 -30 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 30 0 1 {name=l22 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 1660 0 0 0 {name=l23 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1700 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 0 0 0 {name=M4P3 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 -30 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 30 0 1 {name=l26 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 2220 0 0 0 {name=l27 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 2260 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M4P4 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 30 0 1 {name=l30 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 2780 0 0 0 {name=l31 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 2820 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 260 0 0 {name=M4N1 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 230 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 290 0 1 {name=l34 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1100 260 0 0 {name=l35 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1140 260 0 1 {name=l36 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=M4N2 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 230 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1700 290 0 1 {name=l38 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1660 260 0 0 {name=l39 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 1700 260 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 260 0 0 {name=M4N3 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 230 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2260 290 0 1 {name=l42 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 2220 260 0 0 {name=l43 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 2260 260 0 1 {name=l44 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 260 0 0 {name=M4N4 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 230 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2820 290 0 1 {name=l46 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 2780 260 0 0 {name=l47 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 2820 260 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 0 0 0 {name=M4D1 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 -30 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 30 0 1 {name=l50 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3340 0 0 0 {name=l51 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3380 0 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {CMFB mirror diode, two units, half a side. The doubled current puts
the VBL pole at 1.2 MHz, over twice the CM crossover} 3320 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 260 0 0 {name=M4D2 l=6u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 230 0 1 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3380 290 0 1 {name=l54 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3340 260 0 0 {name=l55 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 3380 260 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 0 0 0 {name=M6P l=1u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3940 -30 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 30 0 1 {name=l58 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 3900 0 0 0 {name=l59 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 3940 0 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {wide for weak inversion, keeps N1 high} 3880 45 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 260 0 0 {name=M6N l=1u w=10u ng=1 m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3940 230 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3940 290 0 1 {name=l62 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3900 260 0 0 {name=l63 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 3940 260 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 572 0 0 {name=MB4 l=20u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 542 0 1 {name=l65 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 602 0 1 {name=l66 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 572 0 0 {name=l67 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 20 572 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {long diode on TAIL, input pair Vds near 0.15 V} -40 617 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 572 0 0 {name=M2P l=1u w=32u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 542 0 1 {name=l69 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 580 602 0 1 {name=l70 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 540 572 0 0 {name=l71 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 580 572 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {cascode, nmos gm/gds is only 30 here} 520 617 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 572 0 0 {name=M2N l=1u w=32u ng=1 m=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 542 0 1 {name=l73 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 1140 602 0 1 {name=l74 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1100 572 0 0 {name=l75 sig_type=std_logic lab=VCAS}
C {lab_pin.sym} 1140 572 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 858 0 0 {name=M1P1 l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 828 0 1 {name=l77 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 20 888 0 1 {name=l78 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} -20 858 0 0 {name=l79 sig_type=std_logic lab=INP}
C {lab_pin.sym} 20 858 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {input unit, 48 um2 a side, twice the current of the first cut} -40 903 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 858 0 0 {name=M1P2 l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 828 0 1 {name=l81 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 580 888 0 1 {name=l82 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 540 858 0 0 {name=l83 sig_type=std_logic lab=INP}
C {lab_pin.sym} 580 858 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 858 0 0 {name=M1P3 l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 828 0 1 {name=l85 sig_type=std_logic lab=D1P}
C {lab_pin.sym} 1140 888 0 1 {name=l86 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1100 858 0 0 {name=l87 sig_type=std_logic lab=INP}
C {lab_pin.sym} 1140 858 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 858 0 0 {name=M1N1 l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 828 0 1 {name=l89 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 1700 888 0 1 {name=l90 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1660 858 0 0 {name=l91 sig_type=std_logic lab=INN}
C {lab_pin.sym} 1700 858 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 858 0 0 {name=M1N2 l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 828 0 1 {name=l93 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 2260 888 0 1 {name=l94 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2220 858 0 0 {name=l95 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2260 858 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 858 0 0 {name=M1N3 l=2u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 828 0 1 {name=l97 sig_type=std_logic lab=D1N}
C {lab_pin.sym} 2820 888 0 1 {name=l98 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2780 858 0 0 {name=l99 sig_type=std_logic lab=INN}
C {lab_pin.sym} 2820 858 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1144 0 0 {name=MB2 l=6u w=3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1114 0 1 {name=l101 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 20 1174 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1144 0 0 {name=l103 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 20 1144 0 1 {name=l104 sig_type=std_logic lab=VSS}
T {reference diode and VCMREF, matches MC} -40 1189 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1144 0 0 {name=MC l=6u w=4.75u ng=1 m=1 as=1.615p ad=1.615p ps=10.18u pd=10.18u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1114 0 1 {name=l105 sig_type=std_logic lab=VBL}
C {lab_pin.sym} 580 1174 0 1 {name=l106 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1144 0 0 {name=l107 sig_type=std_logic lab=VCMFB}
C {lab_pin.sym} 580 1144 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {CMFB input. W holds the static output CM 3.5 mV above VCM at slow,
where the clocked converter sits lowest} 520 1189 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1144 0 0 {name=M51 l=6u w=5.4u ng=1 m=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 1114 0 1 {name=l109 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1140 1174 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1144 0 0 {name=l111 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 1140 1144 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {tail, 4 units, 4.2 uA, amplify crossover above 0.84 MHz at slow} 1080 1189 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1144 0 0 {name=M52 l=6u w=5.4u ng=1 m=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1114 0 1 {name=l113 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 1700 1174 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1144 0 0 {name=l115 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 1700 1144 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1144 0 0 {name=M53 l=6u w=5.4u ng=1 m=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1114 0 1 {name=l117 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2260 1174 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1144 0 0 {name=l119 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2260 1144 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1144 0 0 {name=M54 l=6u w=5.4u ng=1 m=1 as=1.836p ad=1.836p ps=11.48u pd=11.48u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1114 0 1 {name=l121 sig_type=std_logic lab=TAIL}
C {lab_pin.sym} 2820 1174 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1144 0 0 {name=l123 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2820 1144 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1430 0 0 {name=M7P1 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1400 0 1 {name=l125 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 20 1460 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 1430 0 0 {name=l127 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 20 1430 0 1 {name=l128 sig_type=std_logic lab=VSS}
T {output sink, 4 units, 3.5 uA a side, M6 sources the rest. The extra
0.4 uA shortens the falling output's slew and the CM bump it makes} -40 1475 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1430 0 0 {name=M7P2 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 580 1400 0 1 {name=l129 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 580 1460 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 1430 0 0 {name=l131 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 580 1430 0 1 {name=l132 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1430 0 0 {name=M7P3 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1140 1400 0 1 {name=l133 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1140 1460 0 1 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 1430 0 0 {name=l135 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 1140 1430 0 1 {name=l136 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1430 0 0 {name=M7P4 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1700 1400 0 1 {name=l137 sig_type=std_logic lab=OUTP}
C {lab_pin.sym} 1700 1460 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1660 1430 0 0 {name=l139 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 1700 1430 0 1 {name=l140 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1430 0 0 {name=M7N1 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2260 1400 0 1 {name=l141 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2260 1460 0 1 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2220 1430 0 0 {name=l143 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2260 1430 0 1 {name=l144 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 1430 0 0 {name=M7N2 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2820 1400 0 1 {name=l145 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 2820 1460 0 1 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2780 1430 0 0 {name=l147 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2820 1430 0 1 {name=l148 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 1430 0 0 {name=M7N3 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3380 1400 0 1 {name=l149 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3380 1460 0 1 {name=l150 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3340 1430 0 0 {name=l151 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 3380 1430 0 1 {name=l152 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3920 1430 0 0 {name=M7N4 l=6u w=4.2u ng=1 m=1 as=1.428p ad=1.428p ps=9.08u pd=9.08u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3940 1400 0 1 {name=l153 sig_type=std_logic lab=OUTN}
C {lab_pin.sym} 3940 1460 0 1 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3900 1430 0 0 {name=l155 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 3940 1430 0 1 {name=l156 sig_type=std_logic lab=VSS}
C {sg13g2_pr/rppd.sym} 0 1820 0 0 {name=RZP w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1790 0 1 {name=l157 sig_type=std_logic lab=N1P}
C {lab_pin.sym} 0 1850 0 1 {name=l158 sig_type=std_logic lab=ZP}
T {40 kohm, zero near the second pole} -40 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/rppd.sym} 560 1820 0 0 {name=RZN w=0.5u l=78u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1790 0 1 {name=l159 sig_type=std_logic lab=N1N}
C {lab_pin.sym} 560 1850 0 1 {name=l160 sig_type=std_logic lab=ZN}
C {sg13g2_pr/cap_cmim.sym} 1120 1820 0 0 {name=CCP model=cap_cmim w=43.2u l=43.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1790 0 1 {name=l161 sig_type=std_logic lab=ZP}
C {lab_pin.sym} 1120 1850 0 1 {name=l162 sig_type=std_logic lab=OUTP}
T {2.8 pF Miller cap, input noise under 250 uV at 85 C} 1080 1865 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1820 0 0 {name=CCN model=cap_cmim w=43.2u l=43.2u m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1790 0 1 {name=l163 sig_type=std_logic lab=ZN}
C {lab_pin.sym} 1680 1850 0 1 {name=l164 sig_type=std_logic lab=OUTN}
C {sg13g2_pr/cap_cmim.sym} 2240 1820 0 0 {name=CB model=cap_cmim w=12u l=12u m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1790 0 1 {name=l165 sig_type=std_logic lab=VCMREF}
C {lab_pin.sym} 2240 1850 0 1 {name=l166 sig_type=std_logic lab=VSS}
T {0.22 pF soaks CMFB refresh kicks} 2200 1865 0 0 0.18 0.18 {}
C {ipin.sym} -500 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -500 -270 0 0 {name=p2 lab=INN}
C {opin.sym} -500 -240 0 0 {name=p3 lab=OUTP}
C {opin.sym} -500 -210 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -500 -180 0 0 {name=p5 lab=VCMFB}
C {opin.sym} -500 -150 0 0 {name=p6 lab=VCMREF}
C {iopin.sym} -500 -120 0 0 {name=p7 lab=IBIAS}
C {iopin.sym} -500 -90 0 0 {name=p8 lab=VDD}
C {iopin.sym} -500 -60 0 0 {name=p9 lab=VSS}
