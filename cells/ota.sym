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
L 4 -60 110 60 110 {}
L 4 -60 -10 -60 110 {}
L 4 60 -10 60 110 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 60 10 80 10 {}
L 4 60 30 80 30 {}
L 4 -80 50 -60 50 {}
L 4 60 50 80 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 60 70 80 70 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=in}
B 5 77.5 7.5 82.5 12.5 {name=OUTP dir=out}
B 5 77.5 27.5 82.5 32.5 {name=OUTN dir=out}
B 5 -82.5 47.5 -77.5 52.5 {name=VCMFB dir=in}
B 5 77.5 47.5 82.5 52.5 {name=VCMREF dir=out}
B 5 -82.5 67.5 -77.5 72.5 {name=IBIAS dir=inout}
B 5 -82.5 87.5 -77.5 92.5 {name=VDD dir=inout}
B 5 77.5 67.5 82.5 72.5 {name=VSS dir=inout}
T {INP} -55 5 0 0 0.15 0.15 {}
T {INN} -55 25 0 0 0.15 0.15 {}
T {OUTP} 55 5 0 1 0.15 0.15 {}
T {OUTN} 55 25 0 1 0.15 0.15 {}
T {VCMFB} -55 45 0 0 0.15 0.15 {}
T {VCMREF} 55 45 0 1 0.15 0.15 {}
T {IBIAS} -55 65 0 0 0.15 0.15 {}
T {VDD} -55 85 0 0 0.15 0.15 {}
T {VSS} 55 65 0 1 0.15 0.15 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 115 0 0 0.2 0.2 {}
