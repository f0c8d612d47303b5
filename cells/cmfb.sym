v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 170 60 170 {}
L 4 -60 -10 -60 170 {}
L 4 60 -10 60 170 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 60 10 80 10 {}
L 4 -80 90 -60 90 {}
L 4 -80 110 -60 110 {}
L 4 -80 130 -60 130 {}
L 4 -80 150 -60 150 {}
L 4 60 30 80 30 {}
L 4 60 50 80 50 {}
B 5 -82.5 7.5 -77.5 12.5 {name=OUTP dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=OUTN dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=VCM dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=VCMREF dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=VCMFB dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=P1 dir=in}
B 5 -82.5 107.5 -77.5 112.5 {name=P1B dir=in}
B 5 -82.5 127.5 -77.5 132.5 {name=P2 dir=in}
B 5 -82.5 147.5 -77.5 152.5 {name=P2B dir=in}
B 5 77.5 27.5 82.5 32.5 {name=VDD dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=VSS dir=inout}
T {OUTP} -55 5 0 0 0.15 0.15 {}
T {OUTN} -55 25 0 0 0.15 0.15 {}
T {VCM} -55 45 0 0 0.15 0.15 {}
T {VCMREF} -55 65 0 0 0.15 0.15 {}
T {VCMFB} 55 5 0 1 0.15 0.15 {}
T {P1} -55 85 0 0 0.15 0.15 {}
T {P1B} -55 105 0 0 0.15 0.15 {}
T {P2} -55 125 0 0 0.15 0.15 {}
T {P2B} -55 145 0 0 0.15 0.15 {}
T {VDD} 55 25 0 1 0.15 0.15 {}
T {VSS} 55 45 0 1 0.15 0.15 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 175 0 0 0.2 0.2 {}
