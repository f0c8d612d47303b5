v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sw_rst.sch   OTA reset transmission gate
============================================================} -260 -260 0 0 0.3 0.3 {}
T {2 um: the reset has 3.8 us, speed is not critical} 60 -40 0 0 0.2 0.2 {}
T {twice the nmos width for symmetry near VCM} 60 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 160 0 0 {name=MP l=0.13u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 130 0 1 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 160 0 0 {name=l6 sig_type=std_logic lab=ENB}
C {lab_pin.sym} 20 190 0 1 {name=l7 sig_type=std_logic lab=B}
C {lab_pin.sym} 20 160 0 1 {name=l8 sig_type=std_logic lab=VDD}
C {iopin.sym} -240 -120 0 0 {name=p1 lab=A}
C {iopin.sym} -240 -90 0 0 {name=p2 lab=B}
C {ipin.sym} -240 -60 0 0 {name=p3 lab=EN}
C {ipin.sym} -240 -30 0 0 {name=p4 lab=ENB}
C {iopin.sym} -240 0 0 0 {name=p5 lab=VDD}
C {iopin.sym} -240 30 0 0 {name=p6 lab=VSS}
