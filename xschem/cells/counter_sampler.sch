v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sampler_cnff.sym} 0 0 0 0 {name=xcn0}
T {CN bit 0, captured on the falling CKV edge} -30 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 -40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=CKV}
C {lab_pin.sym} -40 20 0 0 {name=l4 lab=Q[0]}
C {lab_pin.sym} -40 40 0 0 {name=l5 lab=QN0}
C {sampler_cnff.sym} 260 0 0 0 {name=xcn1}
T {CN bit 1, captured on the falling CKV edge} 230 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -40 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -20 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l8 lab=CKV}
C {lab_pin.sym} 220 20 0 0 {name=l9 lab=Q[1]}
C {lab_pin.sym} 220 40 0 0 {name=l10 lab=QN1}
C {sampler_cnff.sym} 520 0 0 0 {name=xcn2}
T {CN bit 2, captured on the falling CKV edge} 490 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -40 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 480 -20 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l13 lab=CKV}
C {lab_pin.sym} 480 20 0 0 {name=l14 lab=Q[2]}
C {lab_pin.sym} 480 40 0 0 {name=l15 lab=QN2}
C {sampler_cnff.sym} 780 0 0 0 {name=xcn3}
T {CN bit 3, captured on the falling CKV edge} 750 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 -40 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 740 -20 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l18 lab=CKV}
C {lab_pin.sym} 740 20 0 0 {name=l19 lab=Q[3]}
C {lab_pin.sym} 740 40 0 0 {name=l20 lab=QN3}
C {sampler_cnff.sym} 1040 0 0 0 {name=xcn4}
T {CN bit 4, captured on the falling CKV edge} 1010 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -40 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1000 -20 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l23 lab=CKV}
C {lab_pin.sym} 1000 20 0 0 {name=l24 lab=Q[4]}
C {lab_pin.sym} 1000 40 0 0 {name=l25 lab=QN4}
C {sampler_dff.sym} 1300 0 0 0 {name=xcr0}
T {CR bit 0} 1270 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 -40 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1260 -20 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1260 0 0 0 {name=l28 lab=REF_B}
C {lab_pin.sym} 1260 20 0 0 {name=l29 lab=Q[0]}
C {lab_pin.sym} 1260 40 0 0 {name=l30 lab=CR[0]}
C {sampler_dff.sym} 0 160 0 0 {name=xcr1}
T {CR bit 1} -30 100 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 120 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} -40 140 0 0 {name=l32 lab=VSS}
C {lab_pin.sym} -40 160 0 0 {name=l33 lab=REF_B}
C {lab_pin.sym} -40 180 0 0 {name=l34 lab=Q[1]}
C {lab_pin.sym} -40 200 0 0 {name=l35 lab=CR[1]}
C {sampler_dff.sym} 260 160 0 0 {name=xcr2}
T {CR bit 2} 230 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 120 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 220 140 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 220 160 0 0 {name=l38 lab=REF_B}
C {lab_pin.sym} 220 180 0 0 {name=l39 lab=Q[2]}
C {lab_pin.sym} 220 200 0 0 {name=l40 lab=CR[2]}
C {sampler_dff.sym} 520 160 0 0 {name=xcr3}
T {CR bit 3} 490 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 120 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 480 140 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 480 160 0 0 {name=l43 lab=REF_B}
C {lab_pin.sym} 480 180 0 0 {name=l44 lab=Q[3]}
C {lab_pin.sym} 480 200 0 0 {name=l45 lab=CR[3]}
C {sampler_dff.sym} 780 160 0 0 {name=xcr4}
T {CR bit 4} 750 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 120 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 740 140 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 740 160 0 0 {name=l48 lab=REF_B}
C {lab_pin.sym} 740 180 0 0 {name=l49 lab=Q[4]}
C {lab_pin.sym} 740 200 0 0 {name=l50 lab=CR[4]}
C {sampler_dff.sym} 1040 160 0 0 {name=xrn0}
T {CN bit 0} 1010 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 120 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 1000 140 0 0 {name=l52 lab=VSS}
C {lab_pin.sym} 1000 160 0 0 {name=l53 lab=REF_B}
C {lab_pin.sym} 1000 180 0 0 {name=l54 lab=QN0}
C {lab_pin.sym} 1000 200 0 0 {name=l55 lab=CNB0}
C {sampler_dff.sym} 1300 160 0 0 {name=xrn1}
T {CN bit 1} 1270 100 0 0 0.15 0.15 {}
C {lab_pin.sym} 1260 120 0 0 {name=l56 lab=VDD}
C {lab_pin.sym} 1260 140 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1260 160 0 0 {name=l58 lab=REF_B}
C {lab_pin.sym} 1260 180 0 0 {name=l59 lab=QN1}
C {lab_pin.sym} 1260 200 0 0 {name=l60 lab=CNB1}
C {sampler_dff.sym} 0 320 0 0 {name=xrn2}
T {CN bit 2} -30 260 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 280 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} -40 300 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} -40 320 0 0 {name=l63 lab=REF_B}
C {lab_pin.sym} -40 340 0 0 {name=l64 lab=QN2}
C {lab_pin.sym} -40 360 0 0 {name=l65 lab=CNB2}
C {sampler_dff.sym} 260 320 0 0 {name=xrn3}
T {CN bit 3} 230 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 280 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 220 300 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 220 320 0 0 {name=l68 lab=REF_B}
C {lab_pin.sym} 220 340 0 0 {name=l69 lab=QN3}
C {lab_pin.sym} 220 360 0 0 {name=l70 lab=CNB3}
C {sampler_dff.sym} 520 320 0 0 {name=xrn4}
T {CN bit 4} 490 260 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 280 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 480 300 0 0 {name=l72 lab=VSS}
C {lab_pin.sym} 480 320 0 0 {name=l73 lab=REF_B}
C {lab_pin.sym} 480 340 0 0 {name=l74 lab=QN4}
C {lab_pin.sym} 480 360 0 0 {name=l75 lab=CNB4}
C {pfet.sym} 780 320 0 0 {name=NP0 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 810 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 290 0 0 {name=l76 lab=CN[0]}
C {lab_pin.sym} 760 320 0 0 {name=l77 lab=CNB0}
C {lab_pin.sym} 800 350 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 800 320 0 0 {name=l79 lab=VDD}
C {nfet.sym} 1040 320 0 0 {name=NN0 model=nmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 1070 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 290 0 0 {name=l80 lab=CN[0]}
C {lab_pin.sym} 1020 320 0 0 {name=l81 lab=CNB0}
C {lab_pin.sym} 1060 350 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1060 320 0 0 {name=l83 lab=VSS}
C {pfet.sym} 1300 320 0 0 {name=NP1 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 1330 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 290 0 0 {name=l84 lab=CN[1]}
C {lab_pin.sym} 1280 320 0 0 {name=l85 lab=CNB1}
C {lab_pin.sym} 1320 350 0 0 {name=l86 lab=VDD}
C {lab_pin.sym} 1320 320 0 0 {name=l87 lab=VDD}
C {nfet.sym} 0 480 0 0 {name=NN1 model=nmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 30 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 450 0 0 {name=l88 lab=CN[1]}
C {lab_pin.sym} -20 480 0 0 {name=l89 lab=CNB1}
C {lab_pin.sym} 20 510 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 20 480 0 0 {name=l91 lab=VSS}
C {pfet.sym} 260 480 0 0 {name=NP2 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 290 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 450 0 0 {name=l92 lab=CN[2]}
C {lab_pin.sym} 240 480 0 0 {name=l93 lab=CNB2}
C {lab_pin.sym} 280 510 0 0 {name=l94 lab=VDD}
C {lab_pin.sym} 280 480 0 0 {name=l95 lab=VDD}
C {nfet.sym} 520 480 0 0 {name=NN2 model=nmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 550 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 450 0 0 {name=l96 lab=CN[2]}
C {lab_pin.sym} 500 480 0 0 {name=l97 lab=CNB2}
C {lab_pin.sym} 540 510 0 0 {name=l98 lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l99 lab=VSS}
C {pfet.sym} 780 480 0 0 {name=NP3 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 810 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 450 0 0 {name=l100 lab=CN[3]}
C {lab_pin.sym} 760 480 0 0 {name=l101 lab=CNB3}
C {lab_pin.sym} 800 510 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 800 480 0 0 {name=l103 lab=VDD}
C {nfet.sym} 1040 480 0 0 {name=NN3 model=nmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 1070 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 450 0 0 {name=l104 lab=CN[3]}
C {lab_pin.sym} 1020 480 0 0 {name=l105 lab=CNB3}
C {lab_pin.sym} 1060 510 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1060 480 0 0 {name=l107 lab=VSS}
C {pfet.sym} 1300 480 0 0 {name=NP4 model=pmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 1330 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 450 0 0 {name=l108 lab=CN[4]}
C {lab_pin.sym} 1280 480 0 0 {name=l109 lab=CNB4}
C {lab_pin.sym} 1320 510 0 0 {name=l110 lab=VDD}
C {lab_pin.sym} 1320 480 0 0 {name=l111 lab=VDD}
C {nfet.sym} 0 640 0 0 {name=NN4 model=nmos_lvt l=20n nfin=2}
T {2 fins: drives one logic input} 30 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 610 0 0 {name=l112 lab=CN[4]}
C {lab_pin.sym} -20 640 0 0 {name=l113 lab=CNB4}
C {lab_pin.sym} 20 670 0 0 {name=l114 lab=VSS}
C {lab_pin.sym} 20 640 0 0 {name=l115 lab=VSS}
C {capa.sym} 260 640 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 610 0 0 {name=l116 lab=QN0}
C {lab_pin.sym} 260 670 0 0 {name=l117 lab=VSS}
C {capa.sym} 520 640 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
T {wire load} 540 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 610 0 0 {name=l118 lab=CNB0}
C {lab_pin.sym} 520 670 0 0 {name=l119 lab=VSS}
C {capa.sym} 780 640 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
T {wire load} 800 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 610 0 0 {name=l120 lab=QN1}
C {lab_pin.sym} 780 670 0 0 {name=l121 lab=VSS}
C {capa.sym} 1040 640 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 610 0 0 {name=l122 lab=CNB1}
C {lab_pin.sym} 1040 670 0 0 {name=l123 lab=VSS}
C {capa.sym} 1300 640 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 610 0 0 {name=l124 lab=QN2}
C {lab_pin.sym} 1300 670 0 0 {name=l125 lab=VSS}
C {capa.sym} 0 800 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 770 0 0 {name=l126 lab=CNB2}
C {lab_pin.sym} 0 830 0 0 {name=l127 lab=VSS}
C {capa.sym} 260 800 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 770 0 0 {name=l128 lab=QN3}
C {lab_pin.sym} 260 830 0 0 {name=l129 lab=VSS}
C {capa.sym} 520 800 0 0 {name=C9 value="\{cwire*cap_scale\}" m=1}
T {wire load} 540 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 770 0 0 {name=l130 lab=CNB3}
C {lab_pin.sym} 520 830 0 0 {name=l131 lab=VSS}
C {capa.sym} 780 800 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
T {wire load} 800 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 770 0 0 {name=l132 lab=QN4}
C {lab_pin.sym} 780 830 0 0 {name=l133 lab=VSS}
C {capa.sym} 1040 800 0 0 {name=C10 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 770 0 0 {name=l134 lab=CNB4}
C {lab_pin.sym} 1040 830 0 0 {name=l135 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=REF_B}
C {ipin.sym} -400 120 0 0 {name=p4 lab=CKV}
C {ipin.sym} -400 160 0 0 {name=p5 lab=Q[4:0]}
C {opin.sym} -400 200 0 0 {name=p6 lab=CR[4:0]}
C {opin.sym} -400 240 0 0 {name=p7 lab=CN[4:0]}
