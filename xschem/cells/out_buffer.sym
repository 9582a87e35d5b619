v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"}
V {}
S {}
E {}
L 4 -40 -50 40 -50 {}
L 4 40 -50 40 50 {}
L 4 40 50 -40 50 {}
L 4 -40 50 -40 -50 {}
L 4 -60 -30 -40 -30 {}
L 4 -60 -10 -40 -10 {}
L 4 -60 10 -40 10 {}
L 4 -60 30 -40 30 {}
L 4 40 0 60 0 {}
B 5 -62.5 -32.5 -57.5 -27.5 {name=VDD dir=inout}
B 5 -62.5 -12.5 -57.5 -7.5 {name=VSS dir=inout}
B 5 -62.5 7.5 -57.5 12.5 {name=P0 dir=in}
B 5 -62.5 27.5 -57.5 32.5 {name=EN dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=CLK_OUT dir=out}
T {VDD} -35 -35 0 0 0.15 0.15 {}
T {VSS} -35 -15 0 0 0.15 0.15 {}
T {P0} -35 5 0 0 0.15 0.15 {}
T {EN} -35 25 0 0 0.15 0.15 {}
T {CLK_OUT} -5 -5 0 0 0.15 0.15 {}
T {@name} -40 -65 0 0 0.2 0.2 {}
T {@symname} -40 55 0 0 0.2 0.2 {}
