v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
T {2 fins: shared clock device of the pull-up} 30 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=A}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {pfet.sym} 260 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=1}
T {1 fins: three in series, half a period to settle} 290 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 -30 0 0 {name=l5 lab=PA}
C {lab_pin.sym} 240 0 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 280 30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l8 lab=VDD}
C {pfet.sym} 520 0 0 0 {name=NP3 model=pmos_lvt l=20n nfin=1}
T {1 fins: same as NP2} 550 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 -30 0 0 {name=l9 lab=A}
C {lab_pin.sym} 500 0 0 0 {name=l10 lab=TB}
C {lab_pin.sym} 540 30 0 0 {name=l11 lab=PA}
C {lab_pin.sym} 540 0 0 0 {name=l12 lab=VDD}
C {pfet.sym} 780 0 0 0 {name=NP4 model=pmos_lvt l=20n nfin=1}
T {1 fins: same as NP2} 810 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 -30 0 0 {name=l13 lab=PB}
C {lab_pin.sym} 760 0 0 0 {name=l14 lab=Q}
C {lab_pin.sym} 800 30 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 800 0 0 0 {name=l16 lab=VDD}
C {pfet.sym} 1040 0 0 0 {name=NP5 model=pmos_lvt l=20n nfin=1}
T {1 fins: same as NP2} 1070 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l17 lab=A}
C {lab_pin.sym} 1020 0 0 0 {name=l18 lab=T}
C {lab_pin.sym} 1060 30 0 0 {name=l19 lab=PB}
C {lab_pin.sym} 1060 0 0 0 {name=l20 lab=VDD}
C {nfet.sym} 1300 0 0 0 {name=NN1 model=nmos_lvt l=20n nfin=1}
T {1 fins: X must fall within half a period, small load on Q} 1330 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l21 lab=X}
C {lab_pin.sym} 1280 0 0 0 {name=l22 lab=Q}
C {lab_pin.sym} 1320 30 0 0 {name=l23 lab=NA}
C {lab_pin.sym} 1320 0 0 0 {name=l24 lab=VSS}
C {nfet.sym} 0 160 0 0 {name=NN2 model=nmos_lvt l=20n nfin=1}
T {1 fins: same as NN1} 30 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 130 0 0 {name=l25 lab=NA}
C {lab_pin.sym} -20 160 0 0 {name=l26 lab=TB}
C {lab_pin.sym} 20 190 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 20 160 0 0 {name=l28 lab=VSS}
C {nfet.sym} 260 160 0 0 {name=NN8 model=nmos_lvt l=20n nfin=1}
T {1 fins: same as NN1} 290 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 130 0 0 {name=l29 lab=X}
C {lab_pin.sym} 240 160 0 0 {name=l30 lab=QB}
C {lab_pin.sym} 280 190 0 0 {name=l31 lab=NB}
C {lab_pin.sym} 280 160 0 0 {name=l32 lab=VSS}
C {nfet.sym} 520 160 0 0 {name=NN9 model=nmos_lvt l=20n nfin=1}
T {1 fins: same as NN1} 550 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 130 0 0 {name=l33 lab=NB}
C {lab_pin.sym} 500 160 0 0 {name=l34 lab=T}
C {lab_pin.sym} 540 190 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l36 lab=VSS}
C {pfet.sym} 780 160 0 0 {name=NP10 model=pmos_lvt l=20n nfin=1}
T {1 fin: precharges Y in the low phase, small clock load} 810 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 130 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 760 160 0 0 {name=l38 lab=CK}
C {lab_pin.sym} 800 190 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 800 160 0 0 {name=l40 lab=VDD}
C {nfet.sym} 1040 160 0 0 {name=NN3 model=nmos_lvt l=20n nfin=4}
T {4 fins: Y discharge, on the clock-to-output path} 1070 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 130 0 0 {name=l41 lab=Y}
C {lab_pin.sym} 1020 160 0 0 {name=l42 lab=X}
C {lab_pin.sym} 1060 190 0 0 {name=l43 lab=M2}
C {lab_pin.sym} 1060 160 0 0 {name=l44 lab=VSS}
C {nfet.sym} 1300 160 0 0 {name=NN4 model=nmos_lvt l=20n nfin=4}
T {4 fins: same as NN3} 1330 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 130 0 0 {name=l45 lab=M2}
C {lab_pin.sym} 1280 160 0 0 {name=l46 lab=CK}
C {lab_pin.sym} 1320 190 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1320 160 0 0 {name=l48 lab=VSS}
C {pfet.sym} 0 320 0 0 {name=NP11 model=pmos_lvt l=20n nfin=4}
T {4 fins: rising QB, on the clock-to-output path} 30 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 290 0 0 {name=l49 lab=QB}
C {lab_pin.sym} -20 320 0 0 {name=l50 lab=Y}
C {lab_pin.sym} 20 350 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l52 lab=VDD}
C {nfet.sym} 260 320 0 0 {name=NN5 model=nmos_lvt l=20n nfin=4}
T {4 fins: falling QB, on the clock-to-output path} 290 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 290 0 0 {name=l53 lab=QB}
C {lab_pin.sym} 240 320 0 0 {name=l54 lab=CK}
C {lab_pin.sym} 280 350 0 0 {name=l55 lab=M3}
C {lab_pin.sym} 280 320 0 0 {name=l56 lab=VSS}
C {nfet.sym} 520 320 0 0 {name=NN6 model=nmos_lvt l=20n nfin=4}
T {4 fins: same as NN5} 550 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 290 0 0 {name=l57 lab=M3}
C {lab_pin.sym} 500 320 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 540 350 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l60 lab=VSS}
C {pfet.sym} 780 320 0 0 {name=NP12 model=pmos_lvt l=20n nfin=4}
T {4 fins: drives the next carry gate and both samplers} 810 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 290 0 0 {name=l61 lab=Q}
C {lab_pin.sym} 760 320 0 0 {name=l62 lab=QB}
C {lab_pin.sym} 800 350 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 800 320 0 0 {name=l64 lab=VDD}
C {nfet.sym} 1040 320 0 0 {name=NN7 model=nmos_lvt l=20n nfin=4}
T {4 fins: same as NP12} 1070 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 290 0 0 {name=l65 lab=Q}
C {lab_pin.sym} 1020 320 0 0 {name=l66 lab=QB}
C {lab_pin.sym} 1060 350 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 1060 320 0 0 {name=l68 lab=VSS}
C {capa.sym} 1300 320 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 290 0 0 {name=l69 lab=A}
C {lab_pin.sym} 1300 350 0 0 {name=l70 lab=VSS}
C {capa.sym} 0 480 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 450 0 0 {name=l71 lab=PA}
C {lab_pin.sym} 0 510 0 0 {name=l72 lab=VSS}
C {capa.sym} 260 480 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 450 0 0 {name=l73 lab=PB}
C {lab_pin.sym} 260 510 0 0 {name=l74 lab=VSS}
C {capa.sym} 520 480 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
T {wire load} 540 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 450 0 0 {name=l75 lab=NA}
C {lab_pin.sym} 520 510 0 0 {name=l76 lab=VSS}
C {capa.sym} 780 480 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
T {wire load} 800 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 450 0 0 {name=l77 lab=NB}
C {lab_pin.sym} 780 510 0 0 {name=l78 lab=VSS}
C {capa.sym} 1040 480 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 450 0 0 {name=l79 lab=X}
C {lab_pin.sym} 1040 510 0 0 {name=l80 lab=VSS}
C {capa.sym} 1300 480 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 450 0 0 {name=l81 lab=Y}
C {lab_pin.sym} 1300 510 0 0 {name=l82 lab=VSS}
C {capa.sym} 0 640 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 610 0 0 {name=l83 lab=M2}
C {lab_pin.sym} 0 670 0 0 {name=l84 lab=VSS}
C {capa.sym} 260 640 0 0 {name=C9 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 610 0 0 {name=l85 lab=M3}
C {lab_pin.sym} 260 670 0 0 {name=l86 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CK}
C {ipin.sym} -400 120 0 0 {name=p4 lab=T}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TB}
C {opin.sym} -400 200 0 0 {name=p6 lab=Q}
C {opin.sym} -400 240 0 0 {name=p7 lab=QB}
