v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}

L 4 -20 -70 20 -70 {}
L 4 -20 90 20 90 {}
L 4 -20 -70 -20 90 {}
L 4 20 -70 20 90 {}
B 5 -42.5 -52.5 -37.5 -47.5 {name=VDD dir=inout}
L 4 -40 -50 -20 -50 {}
T {VDD} -15 -55 0 0 0.15 0.15 {}
B 5 -42.5 -32.5 -37.5 -27.5 {name=VSS dir=inout}
L 4 -40 -30 -20 -30 {}
T {VSS} -15 -35 0 0 0.15 0.15 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=CK dir=in}
L 4 -40 -10 -20 -10 {}
T {CK} -15 -15 0 0 0.15 0.15 {}
B 5 -42.5 7.5 -37.5 12.5 {name=INP dir=in}
L 4 -40 10 -20 10 {}
T {INP} -15 5 0 0 0.15 0.15 {}
B 5 -42.5 27.5 -37.5 32.5 {name=INN dir=in}
L 4 -40 30 -20 30 {}
T {INN} -15 25 0 0 0.15 0.15 {}
B 5 -42.5 47.5 -37.5 52.5 {name=BYP dir=in}
L 4 -40 50 -20 50 {}
T {BYP} -15 45 0 0 0.15 0.15 {}
B 5 -42.5 67.5 -37.5 72.5 {name=BYN dir=in}
L 4 -40 70 -20 70 {}
T {BYN} -15 65 0 0 0.15 0.15 {}
B 5 37.5 -52.5 42.5 -47.5 {name=Q dir=out}
L 4 20 -50 40 -50 {}
T {Q} 15 -55 0 1 0.15 0.15 {}
T {@name} -20 -85 0 0 0.2 0.2 {}
T {tdc_sampler} -20 95 0 0 0.2 0.2 {}
