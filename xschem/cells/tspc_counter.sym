v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -30 -50 30 50 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
T {VDD} -25 -45 0 0 0.12 0.12 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VSS dir=inout}
T {VSS} -25 -25 0 0 0.12 0.12 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=CKV dir=in}
T {CKV} -25 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=Q[4:0] dir=out}
T {Q[4:0]} -25 15 0 0 0.12 0.12 {}
T {@name} -30 -65 0 0 0.2 0.2 {}
T {@symname} -30 55 0 0 0.15 0.15 {}
