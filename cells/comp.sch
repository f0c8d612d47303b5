v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================} -200 -420 0 0 0.4 0.4 {}
T {comp.sch    StrongARM comparator with SR output latch} -200 -390 0 0 0.4 0.4 {}
T {==========================================================} -200 -360 0 0 0.4 0.4 {}
C {ipin.sym} -180 -280 0 0 {name=p1 lab=INP}
C {ipin.sym} -180 -250 0 0 {name=p2 lab=INN}
C {ipin.sym} -180 -220 0 0 {name=p3 lab=CLK}
C {opin.sym} 2000 -280 0 0 {name=p4 lab=Q}
C {opin.sym} 2000 -250 0 0 {name=p5 lab=QB}
C {opin.sym} 2000 -220 0 0 {name=p6 lab=RDY}
C {iopin.sym} -180 -170 0 0 {name=p7 lab=VDD}
C {iopin.sym} -180 -140 0 0 {name=p8 lab=VSS}
T {precharge and PMOS latch} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=dn}
C {lab_pin.sym} -20 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 20 -30 0 1 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {precharge, min length} 60 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 0 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 270 30 0 1 {name=l13 sig_type=std_logic lab=outn}
C {lab_pin.sym} 230 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 270 -30 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 0 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {precharge, min length} 310 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=M5 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 30 0 1 {name=l17 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 -30 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {2 um2 keeps latch offset small} 560 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 0 0 {name=M6 l=1u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 30 0 1 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 730 0 0 0 {name=l22 sig_type=std_logic lab=outn}
C {lab_pin.sym} 770 -30 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 770 0 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {2 um2 keeps latch offset small} 810 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 30 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} 980 0 0 0 {name=l26 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 0 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {precharge, min length} 1060 20 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 0 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1270 30 0 1 {name=l29 sig_type=std_logic lab=dp}
C {lab_pin.sym} 1230 0 0 0 {name=l30 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1270 -30 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1270 0 0 1 {name=l32 sig_type=std_logic lab=VDD}
T {precharge, min length} 1310 20 0 0 0.2 0.2 {layer=8}
T {NMOS latch} 0 130 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M3 l=1u w=3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 170 0 1 {name=l33 sig_type=std_logic lab=outn}
C {lab_pin.sym} 480 200 0 0 {name=l34 sig_type=std_logic lab=outp}
C {lab_pin.sym} 520 230 0 1 {name=l35 sig_type=std_logic lab=dn}
C {lab_pin.sym} 520 200 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {3 um2, offset divided by input gain} 560 220 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 200 0 0 {name=M4 l=1u w=3u ng=1 m=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 170 0 1 {name=l37 sig_type=std_logic lab=outp}
C {lab_pin.sym} 730 200 0 0 {name=l38 sig_type=std_logic lab=outn}
C {lab_pin.sym} 770 230 0 1 {name=l39 sig_type=std_logic lab=dp}
C {lab_pin.sym} 770 200 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {3 um2, offset divided by input gain} 810 220 0 0 0.2 0.2 {layer=8}
T {input pair and tail} 0 330 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=M1 l=1.5u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 370 0 1 {name=l41 sig_type=std_logic lab=dn}
C {lab_pin.sym} 480 400 0 0 {name=l42 sig_type=std_logic lab=INP}
C {lab_pin.sym} 520 430 0 1 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 520 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {12 um2 keeps offset sigma under 3 mV} 560 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 400 0 0 {name=M2 l=1.5u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 770 370 0 1 {name=l45 sig_type=std_logic lab=dp}
C {lab_pin.sym} 730 400 0 0 {name=l46 sig_type=std_logic lab=INN}
C {lab_pin.sym} 770 430 0 1 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 770 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {12 um2 keeps offset sigma under 3 mV} 810 420 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_nmos.sym} 625 600 0 0 {name=M11 l=0.13u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 645 570 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} 605 600 0 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 645 630 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 645 600 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {wide switch, full Vgs for the pair} 685 620 0 0 0.2 0.2 {layer=8}
T {output buffers, SR latch and ready} 1500 -120 0 0 0.3 0.3 {}
T {Inverters isolate the latch nodes, so the SR state never loads them unevenly.} 1500 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M12 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 30 0 1 {name=l53 sig_type=std_logic lab=setq}
C {lab_pin.sym} 1480 0 0 0 {name=l54 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 -30 0 1 {name=l55 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1520 0 0 1 {name=l56 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=M13 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 170 0 1 {name=l57 sig_type=std_logic lab=setq}
C {lab_pin.sym} 1480 200 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1520 230 0 1 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 30 0 1 {name=l61 sig_type=std_logic lab=resetq}
C {lab_pin.sym} 1730 0 0 0 {name=l62 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1770 -30 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1770 0 0 1 {name=l64 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 200 0 0 {name=M15 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1770 170 0 1 {name=l65 sig_type=std_logic lab=resetq}
C {lab_pin.sym} 1730 200 0 0 {name=l66 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1770 230 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 200 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {matched buffers, minimum load on the latch} 1500 300 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 -100 0 0 {name=M16 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2070 -70 0 1 {name=l69 sig_type=std_logic lab=pq}
C {lab_pin.sym} 2030 -100 0 0 {name=l70 sig_type=std_logic lab=resetq}
C {lab_pin.sym} 2070 -130 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2070 -100 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 100 0 0 {name=M17 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2070 130 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2030 100 0 0 {name=l74 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2070 70 0 1 {name=l75 sig_type=std_logic lab=pq}
C {lab_pin.sym} 2070 100 0 1 {name=l76 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 300 0 0 {name=M18 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2070 270 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2030 300 0 0 {name=l78 sig_type=std_logic lab=resetq}
C {lab_pin.sym} 2070 330 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2070 300 0 1 {name=l80 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2170 300 0 0 {name=M19 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2190 270 0 1 {name=l81 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2150 300 0 0 {name=l82 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2190 330 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2190 300 0 1 {name=l84 sig_type=std_logic lab=VSS}
T {NOR to Q} 2050 400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 -100 0 0 {name=M20 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2370 -70 0 1 {name=l85 sig_type=std_logic lab=pqb}
C {lab_pin.sym} 2330 -100 0 0 {name=l86 sig_type=std_logic lab=setq}
C {lab_pin.sym} 2370 -130 0 1 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2370 -100 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2350 100 0 0 {name=M21 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2370 130 0 1 {name=l89 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2330 100 0 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2370 70 0 1 {name=l91 sig_type=std_logic lab=pqb}
C {lab_pin.sym} 2370 100 0 1 {name=l92 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2350 300 0 0 {name=M22 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2370 270 0 1 {name=l93 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2330 300 0 0 {name=l94 sig_type=std_logic lab=setq}
C {lab_pin.sym} 2370 330 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2370 300 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2470 300 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2490 270 0 1 {name=l97 sig_type=std_logic lab=QB}
C {lab_pin.sym} 2450 300 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2490 330 0 1 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2490 300 0 1 {name=l100 sig_type=std_logic lab=VSS}
T {NOR to QB} 2350 400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 -100 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2670 -70 0 1 {name=l101 sig_type=std_logic lab=prdyb}
C {lab_pin.sym} 2630 -100 0 0 {name=l102 sig_type=std_logic lab=setq}
C {lab_pin.sym} 2670 -130 0 1 {name=l103 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2670 -100 0 1 {name=l104 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2650 100 0 0 {name=M25 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2670 130 0 1 {name=l105 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 2630 100 0 0 {name=l106 sig_type=std_logic lab=resetq}
C {lab_pin.sym} 2670 70 0 1 {name=l107 sig_type=std_logic lab=prdyb}
C {lab_pin.sym} 2670 100 0 1 {name=l108 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2650 300 0 0 {name=M26 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2670 270 0 1 {name=l109 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 2630 300 0 0 {name=l110 sig_type=std_logic lab=setq}
C {lab_pin.sym} 2670 330 0 1 {name=l111 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2670 300 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2770 300 0 0 {name=M27 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2790 270 0 1 {name=l113 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 2750 300 0 0 {name=l114 sig_type=std_logic lab=resetq}
C {lab_pin.sym} 2790 330 0 1 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2790 300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {NOR to rdyb} 2650 400 0 0 0.2 0.2 {layer=8}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 0 0 0 {name=M28 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2970 30 0 1 {name=l117 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2930 0 0 0 {name=l118 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 2970 -30 0 1 {name=l119 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2970 0 0 1 {name=l120 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2950 200 0 0 {name=M29 l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2970 170 0 1 {name=l121 sig_type=std_logic lab=RDY}
C {lab_pin.sym} 2930 200 0 0 {name=l122 sig_type=std_logic lab=rdyb}
C {lab_pin.sym} 2970 230 0 1 {name=l123 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2970 200 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {ready driver} 2950 300 0 0 0.2 0.2 {layer=8}
