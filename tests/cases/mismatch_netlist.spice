* two flops of one leaf, a kit inverter and a block placed once
.subckt leaf VDD VSS A Y
NP Y A VDD VDD pmos_lvt l=20n nfin=4
NN Y A VSS VSS nmos_lvt l=20n nfin=1
C1 Y VSS {cwire*cap_scale} m=1
.ends

.subckt kitinv A Y VDD VSS
MM0 Y A VDD VDD pmos_lvt l=20n nfin=1
.ends

.subckt block VDD VSS IN OUT
x1 VDD VSS IN MID leaf
x2 VDD VSS MID OUT leaf
xk MID LOAD VDD VSS kitinv
NB OUT IN VSS VSS nmos_lvt l=20n nfin=2
.ends
