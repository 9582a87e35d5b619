v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

L 4 -20 -50 20 -50 {}
L 4 -20 50 20 50 {}
L 4 -20 -50 -20 50 {}
L 4 20 -50 20 50 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=VDD dir=inout}
L 4 -40 -30 -20 -30 {}
T {VDD} -15 -35 0 0 0.15 0.15 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=VSS dir=inout}
L 4 -40 -10 -20 -10 {}
T {VSS} -15 -15 0 0 0.15 0.15 {}
B 5 -42.5 7.5 -37.5 12.5 {name=REF_B dir=in}
L 4 -40 10 -20 10 {}
T {REF_B} -15 5 0 0 0.15 0.15 {}
B 5 -42.5 27.5 -37.5 32.5 {name=P[4:0] dir=in}
L 4 -40 30 -20 30 {}
T {P[4:0]} -15 25 0 0 0.15 0.15 {}
B 5 37.5 -32.5 42.5 -27.5 {name=T[9:0] dir=out}
L 4 20 -30 40 -30 {}
T {T[9:0]} 15 -35 0 1 0.15 0.15 {}
T {@name} -20 -65 0 0 0.2 0.2 {}
T {tdc} -20 55 0 0 0.2 0.2 {}
