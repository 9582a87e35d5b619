v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=VDD dir=inout}
L 4 -60 -40 -40 -40 {}
T {VDD} -35 -45 0 0 0.15 0.15 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=VSS dir=inout}
L 4 -60 -20 -40 -20 {}
T {VSS} -35 -25 0 0 0.15 0.15 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=FC[6:0] dir=in}
L 4 -60 0 -40 0 {}
T {FC[6:0]} -35 -5 0 0 0.15 0.15 {}
B 5 -62.5 17.5 -57.5 22.5 {name=FF[63:0] dir=in}
L 4 -60 20 -40 20 {}
T {FF[63:0]} -35 15 0 0 0.15 0.15 {}
B 5 57.5 -42.5 62.5 -37.5 {name=P[4:0] dir=inout}
L 4 40 -40 60 -40 {}
T {P[4:0]} 35 -45 0 1 0.15 0.15 {}
T {@name} -40 -75 0 0 0.2 0.2 {}
T {dco} -40 65 0 0 0.2 0.2 {}
