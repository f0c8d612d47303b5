v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 120 -20 120 740 {}
L 4 120 740 -120 740 {}
L 4 -120 740 -120 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 760 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -2.5 -137.5 2.5 {name=CLK dir=in}
L 4 -140 0 -120 0 {}
T {CLK} -115 -5 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=RST_P2 dir=in}
L 4 -140 20 -120 20 {}
T {RST_P2} -115 15 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=ATRK_P2 dir=in}
L 4 -140 40 -120 40 {}
T {ATRK_P2} -115 35 0 0 0.15 0.15 {}
B 5 -142.5 57.5 -137.5 62.5 {name=ATOP_P2 dir=in}
L 4 -140 60 -120 60 {}
T {ATOP_P2} -115 55 0 0 0.15 0.15 {}
B 5 -142.5 77.5 -137.5 82.5 {name=ASMP_P2 dir=in}
L 4 -140 80 -120 80 {}
T {ASMP_P2} -115 75 0 0 0.15 0.15 {}
B 5 -142.5 97.5 -137.5 102.5 {name=AFB_P2 dir=in}
L 4 -140 100 -120 100 {}
T {AFB_P2} -115 95 0 0 0.15 0.15 {}
B 5 -142.5 117.5 -137.5 122.5 {name=ASUM_P2 dir=in}
L 4 -140 120 -120 120 {}
T {ASUM_P2} -115 115 0 0 0.15 0.15 {}
B 5 -142.5 137.5 -137.5 142.5 {name=AREF_P2 dir=in}
L 4 -140 140 -120 140 {}
T {AREF_P2} -115 135 0 0 0.15 0.15 {}
B 5 -142.5 157.5 -137.5 162.5 {name=BSMP_P2 dir=in}
L 4 -140 160 -120 160 {}
T {BSMP_P2} -115 155 0 0 0.15 0.15 {}
B 5 -142.5 177.5 -137.5 182.5 {name=BFB_P2 dir=in}
L 4 -140 180 -120 180 {}
T {BFB_P2} -115 175 0 0 0.15 0.15 {}
B 5 -142.5 197.5 -137.5 202.5 {name=BSUM_P2 dir=in}
L 4 -140 200 -120 200 {}
T {BSUM_P2} -115 195 0 0 0.15 0.15 {}
B 5 -142.5 217.5 -137.5 222.5 {name=BREF_P2 dir=in}
L 4 -140 220 -120 220 {}
T {BREF_P2} -115 215 0 0 0.15 0.15 {}
B 5 -142.5 237.5 -137.5 242.5 {name=RST_P1 dir=in}
L 4 -140 240 -120 240 {}
T {RST_P1} -115 235 0 0 0.15 0.15 {}
B 5 -142.5 257.5 -137.5 262.5 {name=ATRK_P1 dir=in}
L 4 -140 260 -120 260 {}
T {ATRK_P1} -115 255 0 0 0.15 0.15 {}
B 5 -142.5 277.5 -137.5 282.5 {name=ATOP_P1 dir=in}
L 4 -140 280 -120 280 {}
T {ATOP_P1} -115 275 0 0 0.15 0.15 {}
B 5 -142.5 297.5 -137.5 302.5 {name=ASMP_P1 dir=in}
L 4 -140 300 -120 300 {}
T {ASMP_P1} -115 295 0 0 0.15 0.15 {}
B 5 -142.5 317.5 -137.5 322.5 {name=AFB_P1 dir=in}
L 4 -140 320 -120 320 {}
T {AFB_P1} -115 315 0 0 0.15 0.15 {}
B 5 -142.5 337.5 -137.5 342.5 {name=ASUM_P1 dir=in}
L 4 -140 340 -120 340 {}
T {ASUM_P1} -115 335 0 0 0.15 0.15 {}
B 5 -142.5 357.5 -137.5 362.5 {name=AREF_P1 dir=in}
L 4 -140 360 -120 360 {}
T {AREF_P1} -115 355 0 0 0.15 0.15 {}
B 5 -142.5 377.5 -137.5 382.5 {name=BFB_P1 dir=in}
L 4 -140 380 -120 380 {}
T {BFB_P1} -115 375 0 0 0.15 0.15 {}
B 5 -142.5 397.5 -137.5 402.5 {name=BSUM_P1 dir=in}
L 4 -140 400 -120 400 {}
T {BSUM_P1} -115 395 0 0 0.15 0.15 {}
B 5 -142.5 417.5 -137.5 422.5 {name=BREF_P1 dir=in}
L 4 -140 420 -120 420 {}
T {BREF_P1} -115 415 0 0 0.15 0.15 {}
B 5 -142.5 437.5 -137.5 442.5 {name=ALAT_P1 dir=in}
L 4 -140 440 -120 440 {}
T {ALAT_P1} -115 435 0 0 0.15 0.15 {}
B 5 -142.5 457.5 -137.5 462.5 {name=BLAT_P1 dir=in}
L 4 -140 460 -120 460 {}
T {BLAT_P1} -115 455 0 0 0.15 0.15 {}
B 5 -142.5 477.5 -137.5 482.5 {name=Q dir=in}
L 4 -140 480 -120 480 {}
T {Q} -115 475 0 0 0.15 0.15 {}
B 5 -142.5 497.5 -137.5 502.5 {name=RDY dir=in}
L 4 -140 500 -120 500 {}
T {RDY} -115 495 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=EN_RST dir=out}
L 4 120 0 140 0 {}
T {EN_RST} 115 -5 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=ENB_RST dir=out}
L 4 120 20 140 20 {}
T {ENB_RST} 115 15 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=EN_ATRK dir=out}
L 4 120 40 140 40 {}
T {EN_ATRK} 115 35 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=ENB_ATRK dir=out}
L 4 120 60 140 60 {}
T {ENB_ATRK} 115 55 0 1 0.15 0.15 {}
B 5 137.5 77.5 142.5 82.5 {name=EN_ATOP dir=out}
L 4 120 80 140 80 {}
T {EN_ATOP} 115 75 0 1 0.15 0.15 {}
B 5 137.5 97.5 142.5 102.5 {name=ENB_ATOP dir=out}
L 4 120 100 140 100 {}
T {ENB_ATOP} 115 95 0 1 0.15 0.15 {}
B 5 137.5 117.5 142.5 122.5 {name=EN_ASMP dir=out}
L 4 120 120 140 120 {}
T {EN_ASMP} 115 115 0 1 0.15 0.15 {}
B 5 137.5 137.5 142.5 142.5 {name=ENB_ASMP dir=out}
L 4 120 140 140 140 {}
T {ENB_ASMP} 115 135 0 1 0.15 0.15 {}
B 5 137.5 157.5 142.5 162.5 {name=EN_AFB dir=out}
L 4 120 160 140 160 {}
T {EN_AFB} 115 155 0 1 0.15 0.15 {}
B 5 137.5 177.5 142.5 182.5 {name=ENB_AFB dir=out}
L 4 120 180 140 180 {}
T {ENB_AFB} 115 175 0 1 0.15 0.15 {}
B 5 137.5 197.5 142.5 202.5 {name=EN_ASUM dir=out}
L 4 120 200 140 200 {}
T {EN_ASUM} 115 195 0 1 0.15 0.15 {}
B 5 137.5 217.5 142.5 222.5 {name=ENB_ASUM dir=out}
L 4 120 220 140 220 {}
T {ENB_ASUM} 115 215 0 1 0.15 0.15 {}
B 5 137.5 237.5 142.5 242.5 {name=EN_AREFP dir=out}
L 4 120 240 140 240 {}
T {EN_AREFP} 115 235 0 1 0.15 0.15 {}
B 5 137.5 257.5 142.5 262.5 {name=ENB_AREFP dir=out}
L 4 120 260 140 260 {}
T {ENB_AREFP} 115 255 0 1 0.15 0.15 {}
B 5 137.5 277.5 142.5 282.5 {name=EN_AREFN dir=out}
L 4 120 280 140 280 {}
T {EN_AREFN} 115 275 0 1 0.15 0.15 {}
B 5 137.5 297.5 142.5 302.5 {name=ENB_AREFN dir=out}
L 4 120 300 140 300 {}
T {ENB_AREFN} 115 295 0 1 0.15 0.15 {}
B 5 137.5 317.5 142.5 322.5 {name=EN_BTOP dir=out}
L 4 120 320 140 320 {}
T {EN_BTOP} 115 315 0 1 0.15 0.15 {}
B 5 137.5 337.5 142.5 342.5 {name=ENB_BTOP dir=out}
L 4 120 340 140 340 {}
T {ENB_BTOP} 115 335 0 1 0.15 0.15 {}
B 5 137.5 357.5 142.5 362.5 {name=EN_BSMP dir=out}
L 4 120 360 140 360 {}
T {EN_BSMP} 115 355 0 1 0.15 0.15 {}
B 5 137.5 377.5 142.5 382.5 {name=ENB_BSMP dir=out}
L 4 120 380 140 380 {}
T {ENB_BSMP} 115 375 0 1 0.15 0.15 {}
B 5 137.5 397.5 142.5 402.5 {name=EN_BFB dir=out}
L 4 120 400 140 400 {}
T {EN_BFB} 115 395 0 1 0.15 0.15 {}
B 5 137.5 417.5 142.5 422.5 {name=ENB_BFB dir=out}
L 4 120 420 140 420 {}
T {ENB_BFB} 115 415 0 1 0.15 0.15 {}
B 5 137.5 437.5 142.5 442.5 {name=EN_BSUM dir=out}
L 4 120 440 140 440 {}
T {EN_BSUM} 115 435 0 1 0.15 0.15 {}
B 5 137.5 457.5 142.5 462.5 {name=ENB_BSUM dir=out}
L 4 120 460 140 460 {}
T {ENB_BSUM} 115 455 0 1 0.15 0.15 {}
B 5 137.5 477.5 142.5 482.5 {name=EN_BREFP dir=out}
L 4 120 480 140 480 {}
T {EN_BREFP} 115 475 0 1 0.15 0.15 {}
B 5 137.5 497.5 142.5 502.5 {name=ENB_BREFP dir=out}
L 4 120 500 140 500 {}
T {ENB_BREFP} 115 495 0 1 0.15 0.15 {}
B 5 137.5 517.5 142.5 522.5 {name=EN_BREFN dir=out}
L 4 120 520 140 520 {}
T {EN_BREFN} 115 515 0 1 0.15 0.15 {}
B 5 137.5 537.5 142.5 542.5 {name=ENB_BREFN dir=out}
L 4 120 540 140 540 {}
T {ENB_BREFN} 115 535 0 1 0.15 0.15 {}
B 5 137.5 557.5 142.5 562.5 {name=P1 dir=out}
L 4 120 560 140 560 {}
T {P1} 115 555 0 1 0.15 0.15 {}
B 5 137.5 577.5 142.5 582.5 {name=P1B dir=out}
L 4 120 580 140 580 {}
T {P1B} 115 575 0 1 0.15 0.15 {}
B 5 137.5 597.5 142.5 602.5 {name=P2 dir=out}
L 4 120 600 140 600 {}
T {P2} 115 595 0 1 0.15 0.15 {}
B 5 137.5 617.5 142.5 622.5 {name=P2B dir=out}
L 4 120 620 140 620 {}
T {P2B} 115 615 0 1 0.15 0.15 {}
B 5 137.5 637.5 142.5 642.5 {name=COMPCLK dir=out}
L 4 120 640 140 640 {}
T {COMPCLK} 115 635 0 1 0.15 0.15 {}
B 5 137.5 657.5 142.5 662.5 {name=PH1 dir=out}
L 4 120 660 140 660 {}
T {PH1} 115 655 0 1 0.15 0.15 {}
B 5 137.5 677.5 142.5 682.5 {name=PH2 dir=out}
L 4 120 680 140 680 {}
T {PH2} 115 675 0 1 0.15 0.15 {}
B 5 137.5 697.5 142.5 702.5 {name=VDD dir=inout}
L 4 120 700 140 700 {}
T {VDD} 115 695 0 1 0.15 0.15 {}
B 5 137.5 717.5 142.5 722.5 {name=VSS dir=inout}
L 4 120 720 140 720 {}
T {VSS} 115 715 0 1 0.15 0.15 {}
