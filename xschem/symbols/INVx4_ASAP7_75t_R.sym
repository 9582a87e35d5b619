v {xschem version=3.4.6 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist INVx4_ASAP7_75t_R"
template="name=x1"}
V {}
S {}
E {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 15 0 {}
L 4 -20 20 15 0 {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 0 -30 0 -11 {}
L 4 0 11 0 30 {}
A 4 17.5 0 2.5 180 360 {}
B 5 -2.5 27.5 2.5 32.5 {name=VSS dir=inout}
B 5 -2.5 -32.5 2.5 -27.5 {name=VDD dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=A dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=Y dir=out}
T {@name} -15 -40 0 0 0.2 0.2 {}
T {INVx4} -15 22 0 0 0.15 0.15 {}
