v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tspc_dff.sym} 0 0 0 0 {name=x0}
T {bit 0 toggles on every edge} -30 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} -40 -40 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -20 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 0 0 0 {name=l3 lab=CKV}
C {lab_pin.sym} -40 20 0 0 {name=l4 lab=QB0}
C {lab_pin.sym} -40 40 0 0 {name=l5 lab=Q[0]}
C {lab_pin.sym} -40 60 0 0 {name=l6 lab=QB0}
C {tspc_tff.sym} 260 0 0 0 {name=x1}
T {bit 1} 230 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 220 -40 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -20 0 0 {name=l8 lab=VSS}
C {lab_pin.sym} 220 0 0 0 {name=l9 lab=CKV}
C {lab_pin.sym} 220 20 0 0 {name=l10 lab=Q[0]}
C {lab_pin.sym} 220 40 0 0 {name=l11 lab=QB0}
C {lab_pin.sym} 220 60 0 0 {name=l12 lab=Q[1]}
C {lab_pin.sym} 220 80 0 0 {name=l13 lab=QB1}
C {tspc_tff.sym} 520 0 0 0 {name=x2}
T {bit 2} 490 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 480 -40 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} 480 -20 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l16 lab=CKV}
C {lab_pin.sym} 480 20 0 0 {name=l17 lab=T2}
C {lab_pin.sym} 480 40 0 0 {name=l18 lab=TB2}
C {lab_pin.sym} 480 60 0 0 {name=l19 lab=Q[2]}
C {lab_pin.sym} 480 80 0 0 {name=l20 lab=QB2}
C {tspc_tff.sym} 780 0 0 0 {name=x3}
T {bit 3} 750 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 740 -40 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 740 -20 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 740 0 0 0 {name=l23 lab=CKV}
C {lab_pin.sym} 740 20 0 0 {name=l24 lab=T3}
C {lab_pin.sym} 740 40 0 0 {name=l25 lab=TB3}
C {lab_pin.sym} 740 60 0 0 {name=l26 lab=Q[3]}
C {lab_pin.sym} 740 80 0 0 {name=l27 lab=QB3}
C {tspc_tff.sym} 1040 0 0 0 {name=x4}
T {bit 4} 1010 -60 0 0 0.15 0.15 {}
C {lab_pin.sym} 1000 -40 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 1000 -20 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 1000 0 0 0 {name=l30 lab=CKV}
C {lab_pin.sym} 1000 20 0 0 {name=l31 lab=T4}
C {lab_pin.sym} 1000 40 0 0 {name=l32 lab=TB4}
C {lab_pin.sym} 1000 60 0 0 {name=l33 lab=Q[4]}
C {lab_pin.sym} 1000 80 0 0 {name=l34 lab=QB4}
C {pfet.sym} 1300 0 0 0 {name=NP2A model=pmos_lvt l=20n nfin=1}
T {1 fin: carry path, a whole period to settle} 1330 -50 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 -30 0 0 {name=l35 lab=TB2}
C {lab_pin.sym} 1280 0 0 0 {name=l36 lab=Q[0]}
C {lab_pin.sym} 1320 30 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 1320 0 0 0 {name=l38 lab=VDD}
C {pfet.sym} 0 160 0 0 {name=NP2B model=pmos_lvt l=20n nfin=1}
T {1 fin: same as the other pull-up} 30 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 130 0 0 {name=l39 lab=TB2}
C {lab_pin.sym} -20 160 0 0 {name=l40 lab=Q[1]}
C {lab_pin.sym} 20 190 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 20 160 0 0 {name=l42 lab=VDD}
C {nfet.sym} 260 160 0 0 {name=NN2A model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 290 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 130 0 0 {name=l43 lab=TB2}
C {lab_pin.sym} 240 160 0 0 {name=l44 lab=Q[0]}
C {lab_pin.sym} 280 190 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 280 160 0 0 {name=l46 lab=VSS}
C {nfet.sym} 520 160 0 0 {name=NN2B model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 550 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 130 0 0 {name=l47 lab=S2}
C {lab_pin.sym} 500 160 0 0 {name=l48 lab=Q[1]}
C {lab_pin.sym} 540 190 0 0 {name=l49 lab=VSS}
C {lab_pin.sym} 540 160 0 0 {name=l50 lab=VSS}
C {pfet.sym} 780 160 0 0 {name=NP2C model=pmos_lvt l=20n nfin=1}
T {1 fin: carry path, one gate load} 810 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 130 0 0 {name=l51 lab=T2}
C {lab_pin.sym} 760 160 0 0 {name=l52 lab=TB2}
C {lab_pin.sym} 800 190 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 800 160 0 0 {name=l54 lab=VDD}
C {nfet.sym} 1040 160 0 0 {name=NN2C model=nmos_lvt l=20n nfin=1}
T {1 fin: carry path, one gate load} 1070 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 130 0 0 {name=l55 lab=T2}
C {lab_pin.sym} 1020 160 0 0 {name=l56 lab=TB2}
C {lab_pin.sym} 1060 190 0 0 {name=l57 lab=VSS}
C {lab_pin.sym} 1060 160 0 0 {name=l58 lab=VSS}
C {pfet.sym} 1300 160 0 0 {name=NP3A model=pmos_lvt l=20n nfin=1}
T {1 fin: carry path, a whole period to settle} 1330 110 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 130 0 0 {name=l59 lab=TB3}
C {lab_pin.sym} 1280 160 0 0 {name=l60 lab=T2}
C {lab_pin.sym} 1320 190 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 1320 160 0 0 {name=l62 lab=VDD}
C {pfet.sym} 0 320 0 0 {name=NP3B model=pmos_lvt l=20n nfin=1}
T {1 fin: same as the other pull-up} 30 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 290 0 0 {name=l63 lab=TB3}
C {lab_pin.sym} -20 320 0 0 {name=l64 lab=Q[2]}
C {lab_pin.sym} 20 350 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 20 320 0 0 {name=l66 lab=VDD}
C {nfet.sym} 260 320 0 0 {name=NN3A model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 290 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 290 0 0 {name=l67 lab=TB3}
C {lab_pin.sym} 240 320 0 0 {name=l68 lab=T2}
C {lab_pin.sym} 280 350 0 0 {name=l69 lab=S3}
C {lab_pin.sym} 280 320 0 0 {name=l70 lab=VSS}
C {nfet.sym} 520 320 0 0 {name=NN3B model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 550 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 290 0 0 {name=l71 lab=S3}
C {lab_pin.sym} 500 320 0 0 {name=l72 lab=Q[2]}
C {lab_pin.sym} 540 350 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 540 320 0 0 {name=l74 lab=VSS}
C {pfet.sym} 780 320 0 0 {name=NP3C model=pmos_lvt l=20n nfin=1}
T {1 fin: carry path, one gate load} 810 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 290 0 0 {name=l75 lab=T3}
C {lab_pin.sym} 760 320 0 0 {name=l76 lab=TB3}
C {lab_pin.sym} 800 350 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 800 320 0 0 {name=l78 lab=VDD}
C {nfet.sym} 1040 320 0 0 {name=NN3C model=nmos_lvt l=20n nfin=1}
T {1 fin: carry path, one gate load} 1070 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 290 0 0 {name=l79 lab=T3}
C {lab_pin.sym} 1020 320 0 0 {name=l80 lab=TB3}
C {lab_pin.sym} 1060 350 0 0 {name=l81 lab=VSS}
C {lab_pin.sym} 1060 320 0 0 {name=l82 lab=VSS}
C {pfet.sym} 1300 320 0 0 {name=NP4A model=pmos_lvt l=20n nfin=1}
T {1 fin: carry path, a whole period to settle} 1330 270 0 0 0.15 0.15 {}
C {lab_pin.sym} 1320 290 0 0 {name=l83 lab=TB4}
C {lab_pin.sym} 1280 320 0 0 {name=l84 lab=T3}
C {lab_pin.sym} 1320 350 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1320 320 0 0 {name=l86 lab=VDD}
C {pfet.sym} 0 480 0 0 {name=NP4B model=pmos_lvt l=20n nfin=1}
T {1 fin: same as the other pull-up} 30 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 20 450 0 0 {name=l87 lab=TB4}
C {lab_pin.sym} -20 480 0 0 {name=l88 lab=Q[3]}
C {lab_pin.sym} 20 510 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 20 480 0 0 {name=l90 lab=VDD}
C {nfet.sym} 260 480 0 0 {name=NN4A model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 290 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 280 450 0 0 {name=l91 lab=TB4}
C {lab_pin.sym} 240 480 0 0 {name=l92 lab=T3}
C {lab_pin.sym} 280 510 0 0 {name=l93 lab=S4}
C {lab_pin.sym} 280 480 0 0 {name=l94 lab=VSS}
C {nfet.sym} 520 480 0 0 {name=NN4B model=nmos_lvt l=20n nfin=2}
T {2 fins: two in series} 550 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 540 450 0 0 {name=l95 lab=S4}
C {lab_pin.sym} 500 480 0 0 {name=l96 lab=Q[3]}
C {lab_pin.sym} 540 510 0 0 {name=l97 lab=VSS}
C {lab_pin.sym} 540 480 0 0 {name=l98 lab=VSS}
C {pfet.sym} 780 480 0 0 {name=NP4C model=pmos_lvt l=20n nfin=1}
T {1 fin: carry path, one gate load} 810 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 800 450 0 0 {name=l99 lab=T4}
C {lab_pin.sym} 760 480 0 0 {name=l100 lab=TB4}
C {lab_pin.sym} 800 510 0 0 {name=l101 lab=VDD}
C {lab_pin.sym} 800 480 0 0 {name=l102 lab=VDD}
C {nfet.sym} 1040 480 0 0 {name=NN4C model=nmos_lvt l=20n nfin=1}
T {1 fin: carry path, one gate load} 1070 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1060 450 0 0 {name=l103 lab=T4}
C {lab_pin.sym} 1020 480 0 0 {name=l104 lab=TB4}
C {lab_pin.sym} 1060 510 0 0 {name=l105 lab=VSS}
C {lab_pin.sym} 1060 480 0 0 {name=l106 lab=VSS}
C {capa.sym} 1300 480 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 430 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 450 0 0 {name=l107 lab=QB0}
C {lab_pin.sym} 1300 510 0 0 {name=l108 lab=VSS}
C {capa.sym} 0 640 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 610 0 0 {name=l109 lab=QB1}
C {lab_pin.sym} 0 670 0 0 {name=l110 lab=VSS}
C {capa.sym} 260 640 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 610 0 0 {name=l111 lab=QB2}
C {lab_pin.sym} 260 670 0 0 {name=l112 lab=VSS}
C {capa.sym} 520 640 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
T {wire load} 540 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 610 0 0 {name=l113 lab=QB3}
C {lab_pin.sym} 520 670 0 0 {name=l114 lab=VSS}
C {capa.sym} 780 640 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
T {wire load} 800 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 610 0 0 {name=l115 lab=QB4}
C {lab_pin.sym} 780 670 0 0 {name=l116 lab=VSS}
C {capa.sym} 1040 640 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 610 0 0 {name=l117 lab=TB2}
C {lab_pin.sym} 1040 670 0 0 {name=l118 lab=VSS}
C {capa.sym} 1300 640 0 0 {name=C7 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 590 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 610 0 0 {name=l119 lab=T2}
C {lab_pin.sym} 1300 670 0 0 {name=l120 lab=VSS}
C {capa.sym} 0 800 0 0 {name=C8 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 770 0 0 {name=l121 lab=TB3}
C {lab_pin.sym} 0 830 0 0 {name=l122 lab=VSS}
C {capa.sym} 260 800 0 0 {name=C9 value="\{cwire*cap_scale\}" m=1}
T {wire load} 280 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 260 770 0 0 {name=l123 lab=T3}
C {lab_pin.sym} 260 830 0 0 {name=l124 lab=VSS}
C {capa.sym} 520 800 0 0 {name=C10 value="\{cwire*cap_scale\}" m=1}
T {wire load} 540 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 520 770 0 0 {name=l125 lab=TB4}
C {lab_pin.sym} 520 830 0 0 {name=l126 lab=VSS}
C {capa.sym} 780 800 0 0 {name=C11 value="\{cwire*cap_scale\}" m=1}
T {wire load} 800 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 780 770 0 0 {name=l127 lab=T4}
C {lab_pin.sym} 780 830 0 0 {name=l128 lab=VSS}
C {capa.sym} 1040 800 0 0 {name=C12 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1060 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1040 770 0 0 {name=l129 lab=S2}
C {lab_pin.sym} 1040 830 0 0 {name=l130 lab=VSS}
C {capa.sym} 1300 800 0 0 {name=C13 value="\{cwire*cap_scale\}" m=1}
T {wire load} 1320 750 0 0 0.15 0.15 {}
C {lab_pin.sym} 1300 770 0 0 {name=l131 lab=S3}
C {lab_pin.sym} 1300 830 0 0 {name=l132 lab=VSS}
C {capa.sym} 0 960 0 0 {name=C14 value="\{cwire*cap_scale\}" m=1}
T {wire load} 20 910 0 0 0.15 0.15 {}
C {lab_pin.sym} 0 930 0 0 {name=l133 lab=S4}
C {lab_pin.sym} 0 990 0 0 {name=l134 lab=VSS}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 80 0 0 {name=p3 lab=CKV}
C {opin.sym} -400 120 0 0 {name=p4 lab=Q[4:0]}
