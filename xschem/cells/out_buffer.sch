v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 -120 0 0 {name=NINPUT_P model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 -150 0 1 {name=l1 lab=clock_b}
C {lab_pin.sym} -20 -120 0 0 {name=l2 lab=P0}
C {lab_pin.sym} 20 -90 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -120 0 1 {name=l4 lab=VDD}
T {2 fins: the dco dummies copy this load} -20 -195 0 0 0.2 0.2 {}
C {nfet.sym} 0 120 0 0 {name=NINPUT_N model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=clock_b}
C {lab_pin.sym} -20 120 0 0 {name=l6 lab=P0}
C {lab_pin.sym} 20 150 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=VSS}
T {2 fins: the dco dummies copy this load} -20 165 0 0 0.2 0.2 {}
C {pfet.sym} 240 -120 0 0 {name=NCLOCK_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 -150 0 1 {name=l9 lab=clock}
C {lab_pin.sym} 220 -120 0 0 {name=l10 lab=clock_b}
C {lab_pin.sym} 260 -90 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 260 -120 0 1 {name=l12 lab=VDD}
T {1 fin: drives two pass gates} 220 -195 0 0 0.2 0.2 {}
C {nfet.sym} 240 120 0 0 {name=NCLOCK_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 260 90 0 1 {name=l13 lab=clock}
C {lab_pin.sym} 220 120 0 0 {name=l14 lab=clock_b}
C {lab_pin.sym} 260 150 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 260 120 0 1 {name=l16 lab=VSS}
T {1 fin: drives two pass gates} 220 165 0 0 0.2 0.2 {}
C {pfet.sym} 480 -120 0 0 {name=NLATE_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 -150 0 1 {name=l17 lab=clock_late}
C {lab_pin.sym} 460 -120 0 0 {name=l18 lab=clock}
C {lab_pin.sym} 500 -90 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 500 -120 0 1 {name=l20 lab=VDD}
T {1 fin: delay only, opens master late} 460 -195 0 0 0.2 0.2 {}
C {nfet.sym} 480 120 0 0 {name=NLATE_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 500 90 0 1 {name=l21 lab=clock_late}
C {lab_pin.sym} 460 120 0 0 {name=l22 lab=clock}
C {lab_pin.sym} 500 150 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 500 120 0 1 {name=l24 lab=VSS}
T {1 fin: delay only, opens master late} 460 165 0 0 0.2 0.2 {}
C {nfet.sym} 720 120 0 0 {name=NMASTER_PASS_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 90 0 1 {name=l25 lab=master}
C {lab_pin.sym} 700 120 0 0 {name=l26 lab=clock}
C {lab_pin.sym} 740 150 0 1 {name=l27 lab=EN}
C {lab_pin.sym} 740 120 0 1 {name=l28 lab=VSS}
T {1 fin: light load on EN} 700 165 0 0 0.2 0.2 {}
C {pfet.sym} 720 -120 0 0 {name=NMASTER_PASS_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 740 -150 0 1 {name=l29 lab=master}
C {lab_pin.sym} 700 -120 0 0 {name=l30 lab=clock_late}
C {lab_pin.sym} 740 -90 0 1 {name=l31 lab=EN}
C {lab_pin.sym} 740 -120 0 1 {name=l32 lab=VDD}
T {1 fin: light load on EN} 700 -195 0 0 0.2 0.2 {}
C {pfet.sym} 960 -120 0 0 {name=NMASTER_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 -150 0 1 {name=l33 lab=master_b}
C {lab_pin.sym} 940 -120 0 0 {name=l34 lab=master}
C {lab_pin.sym} 980 -90 0 1 {name=l35 lab=VDD}
C {lab_pin.sym} 980 -120 0 1 {name=l36 lab=VDD}
T {1 fin: drives the slave pass gate} 940 -195 0 0 0.2 0.2 {}
C {nfet.sym} 960 120 0 0 {name=NMASTER_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 980 90 0 1 {name=l37 lab=master_b}
C {lab_pin.sym} 940 120 0 0 {name=l38 lab=master}
C {lab_pin.sym} 980 150 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 980 120 0 1 {name=l40 lab=VSS}
T {1 fin: drives the slave pass gate} 940 165 0 0 0.2 0.2 {}
C {pfet.sym} 1200 -120 0 0 {name=NMASTER_KEEP_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 -150 0 1 {name=l41 lab=master_keep}
C {lab_pin.sym} 1180 -120 0 0 {name=l42 lab=master_b}
C {lab_pin.sym} 1220 -90 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 1220 -120 0 1 {name=l44 lab=VDD}
T {1 fin: holds master only} 1180 -195 0 0 0.2 0.2 {}
C {nfet.sym} 1200 120 0 0 {name=NMASTER_KEEP_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 90 0 1 {name=l45 lab=master_keep}
C {lab_pin.sym} 1180 120 0 0 {name=l46 lab=master_b}
C {lab_pin.sym} 1220 150 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 120 0 1 {name=l48 lab=VSS}
T {1 fin: holds master only} 1180 165 0 0 0.2 0.2 {}
C {nfet.sym} 1440 120 0 0 {name=NMASTER_HOLD_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 90 0 1 {name=l49 lab=master}
C {lab_pin.sym} 1420 120 0 0 {name=l50 lab=clock_late}
C {lab_pin.sym} 1460 150 0 1 {name=l51 lab=master_keep}
C {lab_pin.sym} 1460 120 0 1 {name=l52 lab=VSS}
T {1 fin: clocked feedback, no fight} 1420 165 0 0 0.2 0.2 {}
C {pfet.sym} 1440 -120 0 0 {name=NMASTER_HOLD_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1460 -150 0 1 {name=l53 lab=master}
C {lab_pin.sym} 1420 -120 0 0 {name=l54 lab=clock}
C {lab_pin.sym} 1460 -90 0 1 {name=l55 lab=master_keep}
C {lab_pin.sym} 1460 -120 0 1 {name=l56 lab=VDD}
T {1 fin: clocked feedback, no fight} 1420 -195 0 0 0.2 0.2 {}
C {nfet.sym} 1680 120 0 0 {name=NSLAVE_PASS_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 90 0 1 {name=l57 lab=slave}
C {lab_pin.sym} 1660 120 0 0 {name=l58 lab=clock_b}
C {lab_pin.sym} 1700 150 0 1 {name=l59 lab=master_b}
C {lab_pin.sym} 1700 120 0 1 {name=l60 lab=VSS}
T {1 fin: slave settles in half a period} 1660 165 0 0 0.2 0.2 {}
C {pfet.sym} 1680 -120 0 0 {name=NSLAVE_PASS_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1700 -150 0 1 {name=l61 lab=slave}
C {lab_pin.sym} 1660 -120 0 0 {name=l62 lab=clock}
C {lab_pin.sym} 1700 -90 0 1 {name=l63 lab=master_b}
C {lab_pin.sym} 1700 -120 0 1 {name=l64 lab=VDD}
T {1 fin: slave settles in half a period} 1660 -195 0 0 0.2 0.2 {}
C {pfet.sym} 1920 -120 0 0 {name=NSLAVE_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 -150 0 1 {name=l65 lab=slave_b}
C {lab_pin.sym} 1900 -120 0 0 {name=l66 lab=slave}
C {lab_pin.sym} 1940 -90 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1940 -120 0 1 {name=l68 lab=VDD}
T {1 fin: drives the keeper only} 1900 -195 0 0 0.2 0.2 {}
C {nfet.sym} 1920 120 0 0 {name=NSLAVE_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1940 90 0 1 {name=l69 lab=slave_b}
C {lab_pin.sym} 1900 120 0 0 {name=l70 lab=slave}
C {lab_pin.sym} 1940 150 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 1940 120 0 1 {name=l72 lab=VSS}
T {1 fin: drives the keeper only} 1900 165 0 0 0.2 0.2 {}
C {pfet.sym} 2160 -120 0 0 {name=NSLAVE_KEEP_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 -150 0 1 {name=l73 lab=slave_keep}
C {lab_pin.sym} 2140 -120 0 0 {name=l74 lab=slave_b}
C {lab_pin.sym} 2180 -90 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 2180 -120 0 1 {name=l76 lab=VDD}
T {1 fin: holds the gate input} 2140 -195 0 0 0.2 0.2 {}
C {nfet.sym} 2160 120 0 0 {name=NSLAVE_KEEP_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2180 90 0 1 {name=l77 lab=slave_keep}
C {lab_pin.sym} 2140 120 0 0 {name=l78 lab=slave_b}
C {lab_pin.sym} 2180 150 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 2180 120 0 1 {name=l80 lab=VSS}
T {1 fin: holds the gate input} 2140 165 0 0 0.2 0.2 {}
C {nfet.sym} 2400 120 0 0 {name=NSLAVE_HOLD_N model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 90 0 1 {name=l81 lab=slave}
C {lab_pin.sym} 2380 120 0 0 {name=l82 lab=clock}
C {lab_pin.sym} 2420 150 0 1 {name=l83 lab=slave_keep}
C {lab_pin.sym} 2420 120 0 1 {name=l84 lab=VSS}
T {1 fin: clocked feedback, no fight} 2380 165 0 0 0.2 0.2 {}
C {pfet.sym} 2400 -120 0 0 {name=NSLAVE_HOLD_P model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 2420 -150 0 1 {name=l85 lab=slave}
C {lab_pin.sym} 2380 -120 0 0 {name=l86 lab=clock_b}
C {lab_pin.sym} 2420 -90 0 1 {name=l87 lab=slave_keep}
C {lab_pin.sym} 2420 -120 0 1 {name=l88 lab=VDD}
T {1 fin: clocked feedback, no fight} 2380 -195 0 0 0.2 0.2 {}
C {pfet.sym} 2640 -120 0 0 {name=NGATE_P_EN model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2660 -150 0 1 {name=l89 lab=gate_mid}
C {lab_pin.sym} 2620 -120 0 0 {name=l90 lab=slave}
C {lab_pin.sym} 2660 -90 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 2660 -120 0 1 {name=l92 lab=VDD}
T {8 fins: series pair, twice the nmos} 2620 -195 0 0 0.2 0.2 {}
C {nfet.sym} 2640 120 0 0 {name=NGATE_N_EN model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2660 90 0 1 {name=l93 lab=gated}
C {lab_pin.sym} 2620 120 0 0 {name=l94 lab=slave}
C {lab_pin.sym} 2660 150 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 2660 120 0 1 {name=l96 lab=VSS}
T {4 fins: fan-out 5 from the input stage} 2620 165 0 0 0.2 0.2 {}
C {pfet.sym} 2880 -120 0 0 {name=NGATE_P_CLK model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 2900 -150 0 1 {name=l97 lab=gated}
C {lab_pin.sym} 2860 -120 0 0 {name=l98 lab=clock_b}
C {lab_pin.sym} 2900 -90 0 1 {name=l99 lab=gate_mid}
C {lab_pin.sym} 2900 -120 0 1 {name=l100 lab=VDD}
T {8 fins: series pair, clock next to output} 2860 -195 0 0 0.2 0.2 {}
C {nfet.sym} 2880 120 0 0 {name=NGATE_N_CLK model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 2900 90 0 1 {name=l101 lab=gated}
C {lab_pin.sym} 2860 120 0 0 {name=l102 lab=clock_b}
C {lab_pin.sym} 2900 150 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2900 120 0 1 {name=l104 lab=VSS}
T {4 fins: fan-out 5 from the input stage} 2860 165 0 0 0.2 0.2 {}
C {pfet.sym} 3120 -120 0 0 {name=NDRIVE_P model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3140 -150 0 1 {name=l105 lab=drive}
C {lab_pin.sym} 3100 -120 0 0 {name=l106 lab=gated}
C {lab_pin.sym} 3140 -90 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 3140 -120 0 1 {name=l108 lab=VDD}
T {8 fins: fan-out 5 from the gate} 3100 -195 0 0 0.2 0.2 {}
C {nfet.sym} 3120 120 0 0 {name=NDRIVE_N model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 3140 90 0 1 {name=l109 lab=drive}
C {lab_pin.sym} 3100 120 0 0 {name=l110 lab=gated}
C {lab_pin.sym} 3140 150 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 3140 120 0 1 {name=l112 lab=VSS}
T {8 fins: fan-out 5 from the gate} 3100 165 0 0 0.2 0.2 {}
C {pfet.sym} 3360 -120 0 0 {name=NOUT_P model=pmos_lvt l=20n nfin=44}
C {lab_pin.sym} 3380 -150 0 1 {name=l113 lab=CLK_OUT}
C {lab_pin.sym} 3340 -120 0 0 {name=l114 lab=drive}
C {lab_pin.sym} 3380 -90 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 3380 -120 0 1 {name=l116 lab=VDD}
T {fan-out 5 into 50 fF, p wider for 50 % duty} 3340 -195 0 0 0.2 0.2 {}
C {nfet.sym} 3360 120 0 0 {name=NOUT_N model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 3380 90 0 1 {name=l117 lab=CLK_OUT}
C {lab_pin.sym} 3340 120 0 0 {name=l118 lab=drive}
C {lab_pin.sym} 3380 150 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 3380 120 0 1 {name=l120 lab=VSS}
T {fan-out 5 into 50 fF} 3340 165 0 0 0.2 0.2 {}
C {capa.sym} 0 420 0 0 {name=CW1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 390 0 1 {name=l121 lab=clock_b}
C {lab_pin.sym} 0 450 0 1 {name=l122 lab=VSS}
C {capa.sym} 160 420 0 0 {name=CW2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 160 390 0 1 {name=l123 lab=clock}
C {lab_pin.sym} 160 450 0 1 {name=l124 lab=VSS}
C {capa.sym} 320 420 0 0 {name=CW3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 320 390 0 1 {name=l125 lab=clock_late}
C {lab_pin.sym} 320 450 0 1 {name=l126 lab=VSS}
C {capa.sym} 480 420 0 0 {name=CW4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 480 390 0 1 {name=l127 lab=master}
C {lab_pin.sym} 480 450 0 1 {name=l128 lab=VSS}
C {capa.sym} 640 420 0 0 {name=CW5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 640 390 0 1 {name=l129 lab=master_b}
C {lab_pin.sym} 640 450 0 1 {name=l130 lab=VSS}
C {capa.sym} 800 420 0 0 {name=CW6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 390 0 1 {name=l131 lab=master_keep}
C {lab_pin.sym} 800 450 0 1 {name=l132 lab=VSS}
C {capa.sym} 960 420 0 0 {name=CW7 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 960 390 0 1 {name=l133 lab=slave}
C {lab_pin.sym} 960 450 0 1 {name=l134 lab=VSS}
C {capa.sym} 1120 420 0 0 {name=CW8 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1120 390 0 1 {name=l135 lab=slave_b}
C {lab_pin.sym} 1120 450 0 1 {name=l136 lab=VSS}
C {capa.sym} 1280 420 0 0 {name=CW9 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1280 390 0 1 {name=l137 lab=slave_keep}
C {lab_pin.sym} 1280 450 0 1 {name=l138 lab=VSS}
C {capa.sym} 1440 420 0 0 {name=CW10 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1440 390 0 1 {name=l139 lab=gate_mid}
C {lab_pin.sym} 1440 450 0 1 {name=l140 lab=VSS}
C {capa.sym} 1600 420 0 0 {name=CW11 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 390 0 1 {name=l141 lab=gated}
C {lab_pin.sym} 1600 450 0 1 {name=l142 lab=VSS}
C {capa.sym} 1760 420 0 0 {name=CW12 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1760 390 0 1 {name=l143 lab=drive}
C {lab_pin.sym} 1760 450 0 1 {name=l144 lab=VSS}
T {wire load, one per internal net} 0 480 0 0 0.2 0.2 {}
C {ipin.sym} -300 -300 0 0 {name=p1 lab=P0}
C {ipin.sym} -300 -260 0 0 {name=p2 lab=EN}
C {opin.sym} -100 -300 0 0 {name=p3 lab=CLK_OUT}
C {iopin.sym} -100 -260 0 0 {name=p4 lab=VDD}
C {iopin.sym} -100 -230 0 0 {name=p5 lab=VSS}
