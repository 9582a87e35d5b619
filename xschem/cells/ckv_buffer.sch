v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
T {2 fins: fixed, the dco copies it as dummy loads} 30 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=B}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=P0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {nfet.sym} 260 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=3}
T {3 fins: rising CKV lag at ss with doubled wires, the dco copies it as dummy loads} 290 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=B}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=P0}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {pfet.sym} 520 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=10}
T {10 fins: rising CKV, which clocks the counter} 550 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=CKV}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=B}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {nfet.sym} 780 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=8}
T {8 fins: falling CKV only clocks the CN flops, and a small gate eases the first stage} 810 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=CKV}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=B}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {capa.sym} 1040 0 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 -30 0 0 {name=l17 lab=B}
C {lab_pin.sym} 1040 30 0 0 {name=l18 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=P0}
C {opin.sym} -400 120 0 0 {name=p4 lab=CKV}
