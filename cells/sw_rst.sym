v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 -40 30 40 30 {}
L 4 -40 -30 -40 30 {}
L 4 40 -30 40 30 {}
L 4 -60 -20 -40 -20 {}
L 4 40 -20 60 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 40 20 60 20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=A dir=inout}
B 5 57.5 -22.5 62.5 -17.5 {name=B dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=EN dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=ENB dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=VDD dir=inout}
B 5 57.5 17.5 62.5 22.5 {name=VSS dir=inout}
T {@symname} -30 -45 0 0 0.2 0.2 {}
T {@name} -30 35 0 0 0.2 0.2 {}
T {A} -35 -25 0 0 0.15 0.15 {}
T {B} 25 -25 0 0 0.15 0.15 {}
T {EN} -35 -5 0 0 0.15 0.15 {}
T {ENB} -35 15 0 0 0.15 0.15 {}
T {VDD} 15 -5 0 0 0.15 0.15 {}
T {VSS} 15 15 0 0 0.15 0.15 {}
