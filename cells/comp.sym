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
L 4 120 -20 120 100 {}
L 4 120 100 -120 100 {}
L 4 -120 100 -120 -20 {}
T {@symname} 0 -40 0 0 0.3 0.3 {hcenter=true}
T {@name} 0 120 0 0 0.2 0.2 {hcenter=true}
B 5 -142.5 -2.5 -137.5 2.5 {name=INP dir=in}
L 4 -140 0 -120 0 {}
T {INP} -115 -5 0 0 0.15 0.15 {}
B 5 -142.5 17.5 -137.5 22.5 {name=INN dir=in}
L 4 -140 20 -120 20 {}
T {INN} -115 15 0 0 0.15 0.15 {}
B 5 -142.5 37.5 -137.5 42.5 {name=CLK dir=in}
L 4 -140 40 -120 40 {}
T {CLK} -115 35 0 0 0.15 0.15 {}
B 5 137.5 -2.5 142.5 2.5 {name=Q dir=out}
L 4 120 0 140 0 {}
T {Q} 115 -5 0 1 0.15 0.15 {}
B 5 137.5 17.5 142.5 22.5 {name=QB dir=out}
L 4 120 20 140 20 {}
T {QB} 115 15 0 1 0.15 0.15 {}
B 5 137.5 37.5 142.5 42.5 {name=RDY dir=out}
L 4 120 40 140 40 {}
T {RDY} 115 35 0 1 0.15 0.15 {}
B 5 137.5 57.5 142.5 62.5 {name=VDD dir=inout}
L 4 120 60 140 60 {}
T {VDD} 115 55 0 1 0.15 0.15 {}
B 5 137.5 77.5 142.5 82.5 {name=VSS dir=inout}
L 4 120 80 140 80 {}
T {VSS} 115 75 0 1 0.15 0.15 {}
