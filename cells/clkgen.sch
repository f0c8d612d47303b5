v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -400 -520 0 0 0.4 0.4 {}
T {clkgen.sch    non-overlapping phases, switch drivers, decision latches} -400 -490 0 0 0.4 0.4 {}
T {==========================================================} -400 -460 0 0 0.4 0.4 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=CLK}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=RST_P2}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=ATRK_P2}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=ATOP_P2}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=ASMP_P2}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=AFB_P2}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=ASUM_P2}
C {ipin.sym} -400 -190 0 0 {name=p8 lab=AREF_P2}
C {ipin.sym} -400 -160 0 0 {name=p9 lab=BSMP_P2}
C {ipin.sym} -400 -130 0 0 {name=p10 lab=BFB_P2}
C {ipin.sym} -400 -100 0 0 {name=p11 lab=BSUM_P2}
C {ipin.sym} -400 -70 0 0 {name=p12 lab=BREF_P2}
C {ipin.sym} -400 -40 0 0 {name=p13 lab=RST_P1}
C {ipin.sym} -400 -10 0 0 {name=p14 lab=ATRK_P1}
C {ipin.sym} -400 20 0 0 {name=p15 lab=ATOP_P1}
C {ipin.sym} -400 50 0 0 {name=p16 lab=ASMP_P1}
C {ipin.sym} -400 80 0 0 {name=p17 lab=AFB_P1}
C {ipin.sym} -400 110 0 0 {name=p18 lab=ASUM_P1}
C {ipin.sym} -400 140 0 0 {name=p19 lab=AREF_P1}
C {ipin.sym} -400 170 0 0 {name=p20 lab=BFB_P1}
C {ipin.sym} -400 200 0 0 {name=p21 lab=BSUM_P1}
C {ipin.sym} -400 230 0 0 {name=p22 lab=BREF_P1}
C {ipin.sym} -400 260 0 0 {name=p23 lab=ALAT_P1}
C {ipin.sym} -400 290 0 0 {name=p24 lab=BLAT_P1}
C {ipin.sym} -400 320 0 0 {name=p25 lab=Q}
C {ipin.sym} -400 350 0 0 {name=p26 lab=RDY}
C {opin.sym} 3300 -400 0 0 {name=p27 lab=EN_RST}
C {opin.sym} 3300 -370 0 0 {name=p28 lab=ENB_RST}
C {opin.sym} 3300 -340 0 0 {name=p29 lab=EN_ATRK}
C {opin.sym} 3300 -310 0 0 {name=p30 lab=ENB_ATRK}
C {opin.sym} 3300 -280 0 0 {name=p31 lab=EN_ATOP}
C {opin.sym} 3300 -250 0 0 {name=p32 lab=ENB_ATOP}
C {opin.sym} 3300 -220 0 0 {name=p33 lab=EN_ASMP}
C {opin.sym} 3300 -190 0 0 {name=p34 lab=ENB_ASMP}
C {opin.sym} 3300 -160 0 0 {name=p35 lab=EN_AFB}
C {opin.sym} 3300 -130 0 0 {name=p36 lab=ENB_AFB}
C {opin.sym} 3300 -100 0 0 {name=p37 lab=EN_ASUM}
C {opin.sym} 3300 -70 0 0 {name=p38 lab=ENB_ASUM}
C {opin.sym} 3300 -40 0 0 {name=p39 lab=EN_AREFP}
C {opin.sym} 3300 -10 0 0 {name=p40 lab=ENB_AREFP}
C {opin.sym} 3300 20 0 0 {name=p41 lab=EN_AREFN}
C {opin.sym} 3300 50 0 0 {name=p42 lab=ENB_AREFN}
C {opin.sym} 3300 80 0 0 {name=p43 lab=EN_BTOP}
C {opin.sym} 3300 110 0 0 {name=p44 lab=ENB_BTOP}
C {opin.sym} 3300 140 0 0 {name=p45 lab=EN_BSMP}
C {opin.sym} 3300 170 0 0 {name=p46 lab=ENB_BSMP}
C {opin.sym} 3300 200 0 0 {name=p47 lab=EN_BFB}
C {opin.sym} 3300 230 0 0 {name=p48 lab=ENB_BFB}
C {opin.sym} 3300 260 0 0 {name=p49 lab=EN_BSUM}
C {opin.sym} 3300 290 0 0 {name=p50 lab=ENB_BSUM}
C {opin.sym} 3300 320 0 0 {name=p51 lab=EN_BREFP}
C {opin.sym} 3300 350 0 0 {name=p52 lab=ENB_BREFP}
C {opin.sym} 3300 380 0 0 {name=p53 lab=EN_BREFN}
C {opin.sym} 3300 410 0 0 {name=p54 lab=ENB_BREFN}
C {opin.sym} 3300 440 0 0 {name=p55 lab=P1}
C {opin.sym} 3300 470 0 0 {name=p56 lab=P1B}
C {opin.sym} 3300 500 0 0 {name=p57 lab=P2}
C {opin.sym} 3300 530 0 0 {name=p58 lab=P2B}
C {opin.sym} 3300 560 0 0 {name=p59 lab=COMPCLK}
C {opin.sym} 3300 590 0 0 {name=p60 lab=PH1}
C {opin.sym} 3300 620 0 0 {name=p61 lab=PH2}
C {iopin.sym} -400 410 0 0 {name=p62 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p63 lab=VSS}
T {phase generator} 0 -120 0 0 0.3 0.3 {}
T {Each phase waits for the other one to fall. The second RC sets how early P1E and P2E fall.} 0 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 0 0 0 {name=l64 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 40 0 0 1 {name=l65 sig_type=std_logic lab=clkb}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 100 0 0 {name=x2 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 80 0 0 {name=l66 sig_type=std_logic lab=clkb}
C {lab_pin.sym} -60 120 0 0 {name=l67 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 60 100 0 1 {name=l68 sig_type=std_logic lab=phi1go}
C {sg13g2_pr/rppd.sym} 150 70 0 0 {name=R1 w=0.5e-6 l=21u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 150 40 0 0 {name=l69 sig_type=std_logic lab=phi1go}
C {lab_pin.sym} 150 100 0 0 {name=l70 sig_type=std_logic lab=rc1}
C {sg13g2_pr/cap_cmim.sym} 250 130 0 0 {name=C1 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 250 100 0 0 {name=l71 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 250 160 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 100 0 0 {name=x3 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 100 0 0 {name=l73 sig_type=std_logic lab=rc1}
C {lab_pin.sym} 440 100 0 1 {name=l74 sig_type=std_logic lab=rc1b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 100 0 0 {name=x4 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 100 0 0 {name=l75 sig_type=std_logic lab=rc1b}
C {lab_pin.sym} 540 100 0 1 {name=l76 sig_type=std_logic lab=phi1tap}
T {rppd 4 x 21u, 200 fF: 8 of the 13 ns gap} 150 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 650 70 0 0 {name=R2 w=0.5e-6 l=15.5u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 650 40 0 0 {name=l77 sig_type=std_logic lab=phi1tap}
C {lab_pin.sym} 650 100 0 0 {name=l78 sig_type=std_logic lab=rc2}
C {sg13g2_pr/cap_cmim.sym} 750 130 0 0 {name=C2 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 750 100 0 0 {name=l79 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 750 160 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 100 0 0 {name=x5 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 100 0 0 {name=l81 sig_type=std_logic lab=rc2}
C {lab_pin.sym} 940 100 0 1 {name=l82 sig_type=std_logic lab=rc2b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 100 0 0 {name=x6 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 100 0 0 {name=l83 sig_type=std_logic lab=rc2b}
C {lab_pin.sym} 1040 100 0 1 {name=l84 sig_type=std_logic lab=phi1}
T {rppd 4 x 15.5u, 200 fF: early edge 5.3 ns} 650 180 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 100 0 0 {name=x7 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 80 0 0 {name=l85 sig_type=std_logic lab=phi1tap}
C {lab_pin.sym} 1140 120 0 0 {name=l86 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1260 100 0 1 {name=l87 sig_type=std_logic lab=phi1e}
T {early phase rises with phi1} 1150 145 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 400 0 0 {name=x8 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -60 380 0 0 {name=l88 sig_type=std_logic lab=CLK}
C {lab_pin.sym} -60 420 0 0 {name=l89 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 60 400 0 1 {name=l90 sig_type=std_logic lab=phi2go}
C {sg13g2_pr/rppd.sym} 150 370 0 0 {name=R3 w=0.5e-6 l=21u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 150 340 0 0 {name=l91 sig_type=std_logic lab=phi2go}
C {lab_pin.sym} 150 400 0 0 {name=l92 sig_type=std_logic lab=rc3}
C {sg13g2_pr/cap_cmim.sym} 250 430 0 0 {name=C3 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 250 400 0 0 {name=l93 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 250 460 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 400 400 0 0 {name=x9 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 360 400 0 0 {name=l95 sig_type=std_logic lab=rc3}
C {lab_pin.sym} 440 400 0 1 {name=l96 sig_type=std_logic lab=rc3b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 500 400 0 0 {name=x10 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 460 400 0 0 {name=l97 sig_type=std_logic lab=rc3b}
C {lab_pin.sym} 540 400 0 1 {name=l98 sig_type=std_logic lab=phi2tap}
T {rppd 4 x 21u, 200 fF: 8 of the 13 ns gap} 150 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/rppd.sym} 650 370 0 0 {name=R4 w=0.5e-6 l=15.5u model=rppd body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 650 340 0 0 {name=l99 sig_type=std_logic lab=phi2tap}
C {lab_pin.sym} 650 400 0 0 {name=l100 sig_type=std_logic lab=rc4}
C {sg13g2_pr/cap_cmim.sym} 750 430 0 0 {name=C4 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 750 400 0 0 {name=l101 sig_type=std_logic lab=rc4}
C {lab_pin.sym} 750 460 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 400 0 0 {name=x11 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 860 400 0 0 {name=l103 sig_type=std_logic lab=rc4}
C {lab_pin.sym} 940 400 0 1 {name=l104 sig_type=std_logic lab=rc4b}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1000 400 0 0 {name=x12 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 960 400 0 0 {name=l105 sig_type=std_logic lab=rc4b}
C {lab_pin.sym} 1040 400 0 1 {name=l106 sig_type=std_logic lab=phi2}
T {rppd 4 x 15.5u, 200 fF: early edge 5.3 ns} 650 480 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1200 400 0 0 {name=x13 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1140 380 0 0 {name=l107 sig_type=std_logic lab=phi2tap}
C {lab_pin.sym} 1140 420 0 0 {name=l108 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1260 400 0 1 {name=l109 sig_type=std_logic lab=phi2e}
T {early phase rises with phi2} 1150 445 0 0 0.2 0.2 {layer=8}
T {phase outputs} 0 620 0 0 0.3 0.3 {}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 0 700 0 0 {name=x14 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} -40 700 0 0 {name=l110 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 40 700 0 1 {name=l111 sig_type=std_logic lab=P1}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 150 700 0 0 {name=x15 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 110 700 0 0 {name=l112 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 190 700 0 1 {name=l113 sig_type=std_logic lab=P1B}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 700 0 0 {name=x16 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 260 700 0 0 {name=l114 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 340 700 0 1 {name=l115 sig_type=std_logic lab=PH1}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 450 700 0 0 {name=x17 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 410 700 0 0 {name=l116 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 490 700 0 1 {name=l117 sig_type=std_logic lab=P2}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 600 700 0 0 {name=x18 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 560 700 0 0 {name=l118 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 640 700 0 1 {name=l119 sig_type=std_logic lab=P2B}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 750 700 0 0 {name=x19 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 710 700 0 0 {name=l120 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 790 700 0 1 {name=l121 sig_type=std_logic lab=PH2}
T {x2 drive for 20 fF of CMFB switches and logic clock} 0 760 0 0 0.2 0.2 {layer=8}
T {comparator clock} 0 820 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 0 870 0 0 {name=R5 w=0.5e-6 l=13.5u model=rhigh body=VSS spiceprefix=X b=3 m=1}
C {lab_pin.sym} 0 840 0 0 {name=l122 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 0 900 0 0 {name=l123 sig_type=std_logic lab=rc5}
C {sg13g2_pr/cap_cmim.sym} 100 930 0 0 {name=C5 model=cap_cmim w=11.5u l=11.5u m=1 spiceprefix=X}
C {lab_pin.sym} 100 900 0 0 {name=l124 sig_type=std_logic lab=rc5}
C {lab_pin.sym} 100 960 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 250 900 0 0 {name=x20 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 210 900 0 0 {name=l126 sig_type=std_logic lab=rc5}
C {lab_pin.sym} 290 900 0 1 {name=l127 sig_type=std_logic lab=rc5b}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 370 900 0 0 {name=x21 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 310 880 0 0 {name=l128 sig_type=std_logic lab=rc5b}
C {lab_pin.sym} 310 920 0 0 {name=l128b sig_type=std_logic lab=P1B}
C {lab_pin.sym} 430 900 0 1 {name=l129 sig_type=std_logic lab=COMPCLK}
T {NOR with P1B ends the evaluation with phi1, so the switching
at the phase edge cannot reach a comparator that is still evaluating} 250 940 0 0 0.18 0.18 {}
T {rhigh 4 x 13.5u, 200 fF: 27 ns, 45 ns at cold} 0 980 0 0 0.2 0.2 {layer=8}
T {switch drivers} 1500 -120 0 0 0.3 0.3 {}
T {a22oi gives the active-low enable, inv_2 and buf_2 drive up to 8 gate pairs} 1500 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 0 0 0 {name=x22 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 -60 0 0 {name=l130 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 -20 0 0 {name=l131 sig_type=std_logic lab=RST_P2}
C {lab_pin.sym} 1520 20 0 0 {name=l132 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 60 0 0 {name=l133 sig_type=std_logic lab=RST_P1}
C {lab_pin.sym} 1680 0 0 1 {name=l134 sig_type=std_logic lab=off_rst}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 -30 0 0 {name=x23 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 -30 0 0 {name=l135 sig_type=std_logic lab=off_rst}
C {lab_pin.sym} 1840 -30 0 1 {name=l136 sig_type=std_logic lab=EN_RST}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 40 0 0 {name=x24 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 40 0 0 {name=l137 sig_type=std_logic lab=off_rst}
C {lab_pin.sym} 1840 40 0 1 {name=l138 sig_type=std_logic lab=ENB_RST}
T {0.2 ns into 50 fF} 1900 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 180 0 0 {name=x25 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 120 0 0 {name=l139 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 160 0 0 {name=l140 sig_type=std_logic lab=ATRK_P2}
C {lab_pin.sym} 1520 200 0 0 {name=l141 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 240 0 0 {name=l142 sig_type=std_logic lab=ATRK_P1}
C {lab_pin.sym} 1680 180 0 1 {name=l143 sig_type=std_logic lab=off_atrk}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 150 0 0 {name=x26 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 150 0 0 {name=l144 sig_type=std_logic lab=off_atrk}
C {lab_pin.sym} 1840 150 0 1 {name=l145 sig_type=std_logic lab=EN_ATRK}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 220 0 0 {name=x27 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 220 0 0 {name=l146 sig_type=std_logic lab=off_atrk}
C {lab_pin.sym} 1840 220 0 1 {name=l147 sig_type=std_logic lab=ENB_ATRK}
T {0.2 ns into 50 fF} 1900 240 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 360 0 0 {name=x28 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 300 0 0 {name=l148 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1520 340 0 0 {name=l149 sig_type=std_logic lab=ATOP_P2}
C {lab_pin.sym} 1520 380 0 0 {name=l150 sig_type=std_logic lab=phi1e}
C {lab_pin.sym} 1520 420 0 0 {name=l151 sig_type=std_logic lab=ATOP_P1}
C {lab_pin.sym} 1680 360 0 1 {name=l152 sig_type=std_logic lab=off_atop}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 330 0 0 {name=x29 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 330 0 0 {name=l153 sig_type=std_logic lab=off_atop}
C {lab_pin.sym} 1840 330 0 1 {name=l154 sig_type=std_logic lab=EN_ATOP}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 400 0 0 {name=x30 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 400 0 0 {name=l155 sig_type=std_logic lab=off_atop}
C {lab_pin.sym} 1840 400 0 1 {name=l156 sig_type=std_logic lab=ENB_ATOP}
T {0.2 ns into 50 fF} 1900 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 540 0 0 {name=x31 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 480 0 0 {name=l157 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 520 0 0 {name=l158 sig_type=std_logic lab=ASMP_P2}
C {lab_pin.sym} 1520 560 0 0 {name=l159 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 600 0 0 {name=l160 sig_type=std_logic lab=ASMP_P1}
C {lab_pin.sym} 1680 540 0 1 {name=l161 sig_type=std_logic lab=off_asmp}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 510 0 0 {name=x32 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 510 0 0 {name=l162 sig_type=std_logic lab=off_asmp}
C {lab_pin.sym} 1840 510 0 1 {name=l163 sig_type=std_logic lab=EN_ASMP}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 580 0 0 {name=x33 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 580 0 0 {name=l164 sig_type=std_logic lab=off_asmp}
C {lab_pin.sym} 1840 580 0 1 {name=l165 sig_type=std_logic lab=ENB_ASMP}
T {0.2 ns into 50 fF} 1900 600 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 720 0 0 {name=x34 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 660 0 0 {name=l166 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 700 0 0 {name=l167 sig_type=std_logic lab=AFB_P2}
C {lab_pin.sym} 1520 740 0 0 {name=l168 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 780 0 0 {name=l169 sig_type=std_logic lab=AFB_P1}
C {lab_pin.sym} 1680 720 0 1 {name=l170 sig_type=std_logic lab=off_afb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 690 0 0 {name=x35 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 690 0 0 {name=l171 sig_type=std_logic lab=off_afb}
C {lab_pin.sym} 1840 690 0 1 {name=l172 sig_type=std_logic lab=EN_AFB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 760 0 0 {name=x36 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 760 0 0 {name=l173 sig_type=std_logic lab=off_afb}
C {lab_pin.sym} 1840 760 0 1 {name=l174 sig_type=std_logic lab=ENB_AFB}
T {0.2 ns into 50 fF} 1900 780 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 900 0 0 {name=x37 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 840 0 0 {name=l175 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 880 0 0 {name=l176 sig_type=std_logic lab=ASUM_P2}
C {lab_pin.sym} 1520 920 0 0 {name=l177 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 960 0 0 {name=l178 sig_type=std_logic lab=ASUM_P1}
C {lab_pin.sym} 1680 900 0 1 {name=l179 sig_type=std_logic lab=off_asum}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 870 0 0 {name=x38 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 870 0 0 {name=l180 sig_type=std_logic lab=off_asum}
C {lab_pin.sym} 1840 870 0 1 {name=l181 sig_type=std_logic lab=EN_ASUM}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 940 0 0 {name=x39 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 940 0 0 {name=l182 sig_type=std_logic lab=off_asum}
C {lab_pin.sym} 1840 940 0 1 {name=l183 sig_type=std_logic lab=ENB_ASUM}
T {0.2 ns into 50 fF} 1900 960 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 1080 0 0 {name=x40 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 1020 0 0 {name=l184 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 1060 0 0 {name=l185 sig_type=std_logic lab=BFB_P2}
C {lab_pin.sym} 1520 1100 0 0 {name=l186 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 1140 0 0 {name=l187 sig_type=std_logic lab=BFB_P1}
C {lab_pin.sym} 1680 1080 0 1 {name=l188 sig_type=std_logic lab=off_bfb}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 1050 0 0 {name=x41 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1050 0 0 {name=l189 sig_type=std_logic lab=off_bfb}
C {lab_pin.sym} 1840 1050 0 1 {name=l190 sig_type=std_logic lab=EN_BFB}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 1120 0 0 {name=x42 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1120 0 0 {name=l191 sig_type=std_logic lab=off_bfb}
C {lab_pin.sym} 1840 1120 0 1 {name=l192 sig_type=std_logic lab=ENB_BFB}
T {0.2 ns into 50 fF} 1900 1140 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 1600 1260 0 0 {name=x43 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1520 1200 0 0 {name=l193 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1520 1240 0 0 {name=l194 sig_type=std_logic lab=BSUM_P2}
C {lab_pin.sym} 1520 1280 0 0 {name=l195 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 1520 1320 0 0 {name=l196 sig_type=std_logic lab=BSUM_P1}
C {lab_pin.sym} 1680 1260 0 1 {name=l197 sig_type=std_logic lab=off_bsum}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 1230 0 0 {name=x44 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1230 0 0 {name=l198 sig_type=std_logic lab=off_bsum}
C {lab_pin.sym} 1840 1230 0 1 {name=l199 sig_type=std_logic lab=EN_BSUM}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 1300 0 0 {name=x45 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1300 0 0 {name=l200 sig_type=std_logic lab=off_bsum}
C {lab_pin.sym} 1840 1300 0 1 {name=l201 sig_type=std_logic lab=ENB_BSUM}
T {0.2 ns into 50 fF} 1900 1320 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1440 0 0 {name=x46 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 1420 0 0 {name=l202 sig_type=std_logic lab=phi2e}
C {lab_pin.sym} 1540 1460 0 0 {name=l203 sig_type=std_logic lab=BSMP_P2}
C {lab_pin.sym} 1660 1440 0 1 {name=l204 sig_type=std_logic lab=off_btop}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 1410 0 0 {name=x47 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1410 0 0 {name=l205 sig_type=std_logic lab=off_btop}
C {lab_pin.sym} 1840 1410 0 1 {name=l206 sig_type=std_logic lab=EN_BTOP}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 1480 0 0 {name=x48 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1480 0 0 {name=l207 sig_type=std_logic lab=off_btop}
C {lab_pin.sym} 1840 1480 0 1 {name=l208 sig_type=std_logic lab=ENB_BTOP}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 1600 1620 0 0 {name=x49 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1540 1600 0 0 {name=l209 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 1540 1640 0 0 {name=l210 sig_type=std_logic lab=BSMP_P2}
C {lab_pin.sym} 1660 1620 0 1 {name=l211 sig_type=std_logic lab=off_bsmp}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1800 1590 0 0 {name=x50 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1590 0 0 {name=l212 sig_type=std_logic lab=off_bsmp}
C {lab_pin.sym} 1840 1590 0 1 {name=l213 sig_type=std_logic lab=EN_BSMP}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 1800 1660 0 0 {name=x51 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 1760 1660 0 0 {name=l214 sig_type=std_logic lab=off_bsmp}
C {lab_pin.sym} 1840 1660 0 1 {name=l215 sig_type=std_logic lab=ENB_BSMP}
T {decision latches and reference select} 2400 -120 0 0 0.3 0.3 {}
T {Each reference enable waits for its partner output to fall, so REFP and REFN break before make.} 2400 -90 0 0 0.2 0.2 {}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2400 0 0 0 {name=x52 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 -40 0 0 {name=l216 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2340 0 0 0 {name=l217 sig_type=std_logic lab=ALAT_P1}
C {lab_pin.sym} 2340 40 0 0 {name=l218 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2460 0 0 1 {name=l219 sig_type=std_logic lab=gatea}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2650 0 0 0 {name=x53 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2560 20 0 0 {name=l220 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2560 -20 0 0 {name=l221 sig_type=std_logic lab=gatea}
C {lab_pin.sym} 2740 -20 0 1 {name=l222 sig_type=std_logic lab=da}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2850 -20 0 0 {name=x54 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 -20 0 0 {name=l223 sig_type=std_logic lab=da}
C {lab_pin.sym} 2890 -20 0 1 {name=l224 sig_type=std_logic lab=dab}
T {transparent in P1 once RDY is up} 2400 60 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 2400 200 0 0 {name=x55 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2320 140 0 0 {name=l225 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2320 180 0 0 {name=l226 sig_type=std_logic lab=AREF_P2}
C {lab_pin.sym} 2320 220 0 0 {name=l227 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2320 260 0 0 {name=l228 sig_type=std_logic lab=AREF_P1}
C {lab_pin.sym} 2480 200 0 1 {name=l229 sig_type=std_logic lab=refba}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2650 160 0 0 {name=x56 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2590 120 0 0 {name=l230 sig_type=std_logic lab=refba}
C {lab_pin.sym} 2590 160 0 0 {name=l231 sig_type=std_logic lab=dab}
C {lab_pin.sym} 2590 200 0 0 {name=l232 sig_type=std_logic lab=EN_AREFN}
C {lab_pin.sym} 2710 160 0 1 {name=l233 sig_type=std_logic lab=refpa}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2850 130 0 0 {name=x57 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 130 0 0 {name=l234 sig_type=std_logic lab=refpa}
C {lab_pin.sym} 2890 130 0 1 {name=l235 sig_type=std_logic lab=EN_AREFP}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2850 190 0 0 {name=x58 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 190 0 0 {name=l236 sig_type=std_logic lab=refpa}
C {lab_pin.sym} 2890 190 0 1 {name=l237 sig_type=std_logic lab=ENB_AREFP}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2650 280 0 0 {name=x59 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2590 240 0 0 {name=l238 sig_type=std_logic lab=refba}
C {lab_pin.sym} 2590 280 0 0 {name=l239 sig_type=std_logic lab=da}
C {lab_pin.sym} 2590 320 0 0 {name=l240 sig_type=std_logic lab=EN_AREFP}
C {lab_pin.sym} 2710 280 0 1 {name=l241 sig_type=std_logic lab=refna}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2850 250 0 0 {name=x60 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 250 0 0 {name=l242 sig_type=std_logic lab=refna}
C {lab_pin.sym} 2890 250 0 1 {name=l243 sig_type=std_logic lab=EN_AREFN}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2850 310 0 0 {name=x61 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 310 0 0 {name=l244 sig_type=std_logic lab=refna}
C {lab_pin.sym} 2890 310 0 1 {name=l245 sig_type=std_logic lab=ENB_AREFN}
C {sg13g2_stdcells/sg13g2_and3_1.sym} 2400 500 0 0 {name=x62 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2340 460 0 0 {name=l246 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2340 500 0 0 {name=l247 sig_type=std_logic lab=BLAT_P1}
C {lab_pin.sym} 2340 540 0 0 {name=l248 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2460 500 0 1 {name=l249 sig_type=std_logic lab=gateb}
C {sg13g2_stdcells/sg13g2_dlhq_1.sym} 2650 500 0 0 {name=x63 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2560 520 0 0 {name=l250 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2560 480 0 0 {name=l251 sig_type=std_logic lab=gateb}
C {lab_pin.sym} 2740 480 0 1 {name=l252 sig_type=std_logic lab=db}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 2850 480 0 0 {name=x64 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 480 0 0 {name=l253 sig_type=std_logic lab=db}
C {lab_pin.sym} 2890 480 0 1 {name=l254 sig_type=std_logic lab=dbb}
T {transparent in P1 once RDY is up} 2400 560 0 0 0.2 0.2 {layer=8}
C {sg13g2_stdcells/sg13g2_a22oi_1.sym} 2400 700 0 0 {name=x65 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2320 640 0 0 {name=l255 sig_type=std_logic lab=phi2}
C {lab_pin.sym} 2320 680 0 0 {name=l256 sig_type=std_logic lab=BREF_P2}
C {lab_pin.sym} 2320 720 0 0 {name=l257 sig_type=std_logic lab=phi1}
C {lab_pin.sym} 2320 760 0 0 {name=l258 sig_type=std_logic lab=BREF_P1}
C {lab_pin.sym} 2480 700 0 1 {name=l259 sig_type=std_logic lab=refbb}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2650 660 0 0 {name=x66 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2590 620 0 0 {name=l260 sig_type=std_logic lab=refbb}
C {lab_pin.sym} 2590 660 0 0 {name=l261 sig_type=std_logic lab=dbb}
C {lab_pin.sym} 2590 700 0 0 {name=l262 sig_type=std_logic lab=EN_BREFN}
C {lab_pin.sym} 2710 660 0 1 {name=l263 sig_type=std_logic lab=refpb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2850 630 0 0 {name=x67 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 630 0 0 {name=l264 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 2890 630 0 1 {name=l265 sig_type=std_logic lab=EN_BREFP}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2850 690 0 0 {name=x68 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 690 0 0 {name=l266 sig_type=std_logic lab=refpb}
C {lab_pin.sym} 2890 690 0 1 {name=l267 sig_type=std_logic lab=ENB_BREFP}
C {sg13g2_stdcells/sg13g2_nor3_1.sym} 2650 780 0 0 {name=x69 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2590 740 0 0 {name=l268 sig_type=std_logic lab=refbb}
C {lab_pin.sym} 2590 780 0 0 {name=l269 sig_type=std_logic lab=db}
C {lab_pin.sym} 2590 820 0 0 {name=l270 sig_type=std_logic lab=EN_BREFP}
C {lab_pin.sym} 2710 780 0 1 {name=l271 sig_type=std_logic lab=refnb}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 2850 750 0 0 {name=x70 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 750 0 0 {name=l272 sig_type=std_logic lab=refnb}
C {lab_pin.sym} 2890 750 0 1 {name=l273 sig_type=std_logic lab=EN_BREFN}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 2850 810 0 0 {name=x71 VDD=VDD VSS=VSS prefix=sg13g2_}
C {lab_pin.sym} 2810 810 0 0 {name=l274 sig_type=std_logic lab=refnb}
C {lab_pin.sym} 2890 810 0 1 {name=l275 sig_type=std_logic lab=ENB_BREFN}
