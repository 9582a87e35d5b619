v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

L 4 -20 -40 20 -40 {}
L 4 -20 40 20 40 {}
L 4 -20 -40 -20 40 {}
L 4 20 -40 20 40 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VDD dir=inout}
L 4 -40 -20 -20 -20 {}
T {VDD} -15 -25 0 0 0.15 0.15 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=VSS dir=inout}
L 4 -40 0 -20 0 {}
T {VSS} -15 -5 0 0 0.15 0.15 {}
B 5 -42.5 17.5 -37.5 22.5 {name=REF_IN dir=in}
L 4 -40 20 -20 20 {}
T {REF_IN} -15 15 0 0 0.15 0.15 {}
B 5 37.5 -22.5 42.5 -17.5 {name=REF_B dir=out}
L 4 20 -20 40 -20 {}
T {REF_B} 15 -25 0 1 0.15 0.15 {}
T {@name} -20 -55 0 0 0.2 0.2 {}
T {ref_buffer} -20 45 0 0 0.2 0.2 {}
