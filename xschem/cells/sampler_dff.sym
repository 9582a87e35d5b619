v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
B 4 -30 -50 30 70 {}
B 5 -42.5 -42.5 -37.5 -37.5 {name=VDD dir=inout}
T {VDD} -25 -45 0 0 0.12 0.12 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=VSS dir=inout}
T {VSS} -25 -25 0 0 0.12 0.12 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=CK dir=in}
T {CK} -25 -5 0 0 0.12 0.12 {}
B 5 -42.5 17.5 -37.5 22.5 {name=D dir=in}
T {D} -25 15 0 0 0.12 0.12 {}
B 5 -42.5 37.5 -37.5 42.5 {name=Q dir=out}
T {Q} -25 35 0 0 0.12 0.12 {}
T {@name} -30 -65 0 0 0.2 0.2 {}
T {@symname} -30 75 0 0 0.15 0.15 {}
