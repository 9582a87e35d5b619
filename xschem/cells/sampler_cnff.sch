v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {nfet.sym} 0 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
T {1 fins: small load on the counter output} 30 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=A}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=D}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {nfet.sym} 260 0 0 0 {name=NN2 model=nmos_lvt l=20n nfin=1}
T {1 fin: stage 1, half a period to settle} 290 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=X}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=CK}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=A}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VSS}
C {pfet.sym} 520 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=1}
T {1 fins: small load on the counter output} 550 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=X}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=D}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {nfet.sym} 780 0 0 0 {name=NN3 model=nmos_lvt l=20n nfin=1}
T {1 fin: clears Y in the high phase} 810 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=Y}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=CK}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VSS}
C {pfet.sym} 1040 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=5}
T {5 fins: rising Y, on the clock-to-output path} 1070 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=Y}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=X}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=M2}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {pfet.sym} 1300 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=4}
T {4 fins: clock device of the Y pull-up, kept small for CKV} 1330 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=M2}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=CK}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VDD}
C {nfet.sym} 0 160 0 0 {name=NN4 model=nmos_lvt l=20n nfin=5}
T {5 fins: falling QB, on the clock-to-output path} 30 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=QB}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=VSS}
C {pfet.sym} 260 160 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
T {2 fins: rising QB, on the clock-to-output path} 290 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 130 0 0 {name=l29 lab=QB}
C {lab_pin.sym} 240 160 0 0 {name=l30 lab=CK}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=M3}
C {lab_pin.sym} 280 160 0 0 {name=l32 lab=VDD}
C {pfet.sym} 520 160 0 0 {name=NP5 model=pmos_lvt l=20n nfin=2}
T {2 fins: same as NP4} 550 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 130 0 0 {name=l33 lab=M3}
C {lab_pin.sym} 500 160 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 540 160 0 0 {name=l36 lab=VDD}
C {capa.sym} 780 160 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
T {wire load} 800 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 130 0 0 {name=l37 lab=A}
C {lab_pin.sym} 780 190 0 0 {name=l38 lab=VSS}
C {capa.sym} 1040 160 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 130 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1040 190 0 0 {name=l40 lab=VSS}
C {capa.sym} 1300 160 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 130 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1300 190 0 0 {name=l42 lab=VSS}
C {capa.sym} 0 320 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 290 0 0 {name=l43 lab=M2}
C {lab_pin.sym} 0 350 0 0 {name=l44 lab=VSS}
C {capa.sym} 260 320 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 290 0 0 {name=l45 lab=M3}
C {lab_pin.sym} 260 350 0 0 {name=l46 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=D}
C {opin.sym} -400 160 0 0 {name=p5 lab=QB}
