v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THRESHOLD SAMPLERS} 0 -120 0 0 0.3 0.3 {}
T {INP on VM and INN on the isolated node, so T[i] is 1 while P[i] is high. Both lean gates at VSS: no bypass} 0 -90 0 0 0.2 0.2 {}
T {CROSSING SAMPLERS} 0 180 0 0 0.3 0.3 {}
T {Inputs swapped against the ring order because the isolating inverters flip them, so T[5+i] is 1 while P[i] is above P[i+1]. BYP at VDD: each decision leans toward INP, which brings the edges at the crossings near ground and near VDD together} 0 210 0 0 0.2 0.2 {}
C {tdc_sampler.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -40 -50 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 -10 0 0 {name=l3 lab=CKT}
C {lab_pin.sym} -40 10 0 0 {name=l4 lab=VM}
C {lab_pin.sym} -40 30 0 0 {name=l5 lab=ISO0}
C {lab_pin.sym} -40 50 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -40 70 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 40 -50 0 1 {name=l8 lab=T[0]}
C {tdc_sampler.sym} 0 300 0 0 {name=x5}
C {lab_pin.sym} -40 250 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} -40 270 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -40 290 0 0 {name=l11 lab=CKX}
C {lab_pin.sym} -40 310 0 0 {name=l12 lab=ISO1}
C {lab_pin.sym} -40 330 0 0 {name=l13 lab=ISO0}
C {lab_pin.sym} -40 350 0 0 {name=l14 lab=VDD}
C {lab_pin.sym} -40 370 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 40 250 0 1 {name=l16 lab=T[5]}
C {tdc_sampler.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 260 -50 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 260 -30 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} 260 -10 0 0 {name=l19 lab=CKT}
C {lab_pin.sym} 260 10 0 0 {name=l20 lab=VM}
C {lab_pin.sym} 260 30 0 0 {name=l21 lab=ISO1}
C {lab_pin.sym} 260 50 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 260 70 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 340 -50 0 1 {name=l24 lab=T[1]}
C {tdc_sampler.sym} 300 300 0 0 {name=x6}
C {lab_pin.sym} 260 250 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 260 270 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 260 290 0 0 {name=l27 lab=CKX}
C {lab_pin.sym} 260 310 0 0 {name=l28 lab=ISO2}
C {lab_pin.sym} 260 330 0 0 {name=l29 lab=ISO1}
C {lab_pin.sym} 260 350 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 260 370 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 340 250 0 1 {name=l32 lab=T[6]}
C {tdc_sampler.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 560 -50 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 560 -30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 560 -10 0 0 {name=l35 lab=CKT}
C {lab_pin.sym} 560 10 0 0 {name=l36 lab=VM}
C {lab_pin.sym} 560 30 0 0 {name=l37 lab=ISO2}
C {lab_pin.sym} 560 50 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 560 70 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 640 -50 0 1 {name=l40 lab=T[2]}
C {tdc_sampler.sym} 600 300 0 0 {name=x7}
C {lab_pin.sym} 560 250 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 560 270 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 560 290 0 0 {name=l43 lab=CKX}
C {lab_pin.sym} 560 310 0 0 {name=l44 lab=ISO3}
C {lab_pin.sym} 560 330 0 0 {name=l45 lab=ISO2}
C {lab_pin.sym} 560 350 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 560 370 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 640 250 0 1 {name=l48 lab=T[7]}
C {tdc_sampler.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 860 -50 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 860 -30 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 860 -10 0 0 {name=l51 lab=CKT}
C {lab_pin.sym} 860 10 0 0 {name=l52 lab=VM}
C {lab_pin.sym} 860 30 0 0 {name=l53 lab=ISO3}
C {lab_pin.sym} 860 50 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 860 70 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 940 -50 0 1 {name=l56 lab=T[3]}
C {tdc_sampler.sym} 900 300 0 0 {name=x8}
C {lab_pin.sym} 860 250 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 860 270 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 860 290 0 0 {name=l59 lab=CKX}
C {lab_pin.sym} 860 310 0 0 {name=l60 lab=ISO4}
C {lab_pin.sym} 860 330 0 0 {name=l61 lab=ISO3}
C {lab_pin.sym} 860 350 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 860 370 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 940 250 0 1 {name=l64 lab=T[8]}
C {tdc_sampler.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1160 -50 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1160 -30 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 1160 -10 0 0 {name=l67 lab=CKT}
C {lab_pin.sym} 1160 10 0 0 {name=l68 lab=VM}
C {lab_pin.sym} 1160 30 0 0 {name=l69 lab=ISO4}
C {lab_pin.sym} 1160 50 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 1160 70 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1240 -50 0 1 {name=l72 lab=T[4]}
C {tdc_sampler.sym} 1200 300 0 0 {name=x9}
C {lab_pin.sym} 1160 250 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 1160 270 0 0 {name=l74 lab=VSS}
C {lab_pin.sym} 1160 290 0 0 {name=l75 lab=CKX}
C {lab_pin.sym} 1160 310 0 0 {name=l76 lab=ISO0}
C {lab_pin.sym} 1160 330 0 0 {name=l77 lab=ISO4}
C {lab_pin.sym} 1160 350 0 0 {name=l78 lab=VDD}
C {lab_pin.sym} 1160 370 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1240 250 0 1 {name=l80 lab=T[9]}
T {ISOLATING INVERTERS} 0 420 0 0 0.3 0.3 {}
T {One inverter on each ring node. The samplers' kickback and the change of their load between the halves of REF stay off the ring, and every ring node carries the same gate load.} 0 450 0 0 0.2 0.2 {}
C {pfet.sym} 0 520 0 0 {name=NISP0 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 20 490 0 1 {name=l81 lab=ISO0}
C {lab_pin.sym} -20 520 0 0 {name=l82 lab=P[0]}
C {lab_pin.sym} 20 550 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 20 520 0 1 {name=l84 lab=VDD}
T {28 fins, over three times NISN: moves the level where the isolated node is high half the time up from the low rail, and holds the samplers' kickback short} 60 500 0 0 0.2 0.2 {}
C {nfet.sym} 0 620 0 0 {name=NISN0 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 590 0 1 {name=l85 lab=ISO0}
C {lab_pin.sym} -20 620 0 0 {name=l86 lab=P[0]}
C {lab_pin.sym} 20 650 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 20 620 0 1 {name=l88 lab=VSS}
T {8 fins: with NISP 36 fins of gate on each ring node, the same on all five} 60 600 0 0 0.2 0.2 {}
C {pfet.sym} 400 520 0 0 {name=NISP1 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 420 490 0 1 {name=l89 lab=ISO1}
C {lab_pin.sym} 380 520 0 0 {name=l90 lab=P[1]}
C {lab_pin.sym} 420 550 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 420 520 0 1 {name=l92 lab=VDD}
C {nfet.sym} 400 620 0 0 {name=NISN1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 420 590 0 1 {name=l93 lab=ISO1}
C {lab_pin.sym} 380 620 0 0 {name=l94 lab=P[1]}
C {lab_pin.sym} 420 650 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 420 620 0 1 {name=l96 lab=VSS}
C {pfet.sym} 800 520 0 0 {name=NISP2 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 820 490 0 1 {name=l97 lab=ISO2}
C {lab_pin.sym} 780 520 0 0 {name=l98 lab=P[2]}
C {lab_pin.sym} 820 550 0 1 {name=l99 lab=VDD}
C {lab_pin.sym} 820 520 0 1 {name=l100 lab=VDD}
C {nfet.sym} 800 620 0 0 {name=NISN2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 820 590 0 1 {name=l101 lab=ISO2}
C {lab_pin.sym} 780 620 0 0 {name=l102 lab=P[2]}
C {lab_pin.sym} 820 650 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 820 620 0 1 {name=l104 lab=VSS}
C {pfet.sym} 1200 520 0 0 {name=NISP3 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 1220 490 0 1 {name=l105 lab=ISO3}
C {lab_pin.sym} 1180 520 0 0 {name=l106 lab=P[3]}
C {lab_pin.sym} 1220 550 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 1220 520 0 1 {name=l108 lab=VDD}
C {nfet.sym} 1200 620 0 0 {name=NISN3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1220 590 0 1 {name=l109 lab=ISO3}
C {lab_pin.sym} 1180 620 0 0 {name=l110 lab=P[3]}
C {lab_pin.sym} 1220 650 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1220 620 0 1 {name=l112 lab=VSS}
C {pfet.sym} 1600 520 0 0 {name=NISP4 model=pmos_lvt l=20n nfin=28}
C {lab_pin.sym} 1620 490 0 1 {name=l113 lab=ISO4}
C {lab_pin.sym} 1580 520 0 0 {name=l114 lab=P[4]}
C {lab_pin.sym} 1620 550 0 1 {name=l115 lab=VDD}
C {lab_pin.sym} 1620 520 0 1 {name=l116 lab=VDD}
C {nfet.sym} 1600 620 0 0 {name=NISN4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1620 590 0 1 {name=l117 lab=ISO4}
C {lab_pin.sym} 1580 620 0 0 {name=l118 lab=P[4]}
C {lab_pin.sym} 1620 650 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 1620 620 0 1 {name=l120 lab=VSS}
T {MID-RAIL REFERENCE} 0 760 0 0 0.3 0.3 {}
T {Five OTAs in unity gain, one per isolated node, pull VM down while their node is low and push it up while it is high, so VM settles where the isolated nodes spend a set share of the period above it.} 0 790 0 0 0.2 0.2 {}
C {pfet.sym} 0 900 0 0 {name=NMLD0 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 20 870 0 1 {name=l121 lab=VMD0}
C {lab_pin.sym} -20 900 0 0 {name=l122 lab=VMD0}
C {lab_pin.sym} 20 930 0 1 {name=l123 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l124 lab=VDD}
T {48 fins: mirror diode, sized for matching} 60 880 0 0 0.2 0.2 {}
C {pfet.sym} 200 900 0 0 {name=NMLO0 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 220 870 0 1 {name=l125 lab=VM}
C {lab_pin.sym} 180 900 0 0 {name=l126 lab=VMD0}
C {lab_pin.sym} 220 930 0 1 {name=l127 lab=VDD}
C {lab_pin.sym} 220 900 0 1 {name=l128 lab=VDD}
T {18 fins: pushes less than the diode takes, so VM settles where the isolated node is high a little over half the time. That makes up for the samplers' lean toward early rising edges} 260 880 0 0 0.2 0.2 {}
C {nfet.sym} 0 1050 0 0 {name=NMIP0 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 20 1020 0 1 {name=l129 lab=VMD0}
C {lab_pin.sym} -20 1050 0 0 {name=l130 lab=ISO0}
C {lab_pin.sym} 20 1080 0 1 {name=l131 lab=VMT0}
C {lab_pin.sym} 20 1050 0 1 {name=l132 lab=VSS}
T {16 fins: input on the isolated node, sized for matching} 60 1030 0 0 0.2 0.2 {}
C {nfet.sym} 200 1050 0 0 {name=NMIN0 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 220 1020 0 1 {name=l133 lab=VM}
C {lab_pin.sym} 180 1050 0 0 {name=l134 lab=VM}
C {lab_pin.sym} 220 1080 0 1 {name=l135 lab=VMT0}
C {lab_pin.sym} 220 1050 0 1 {name=l136 lab=VSS}
T {16 fins: VM input, matches NMIP} 260 1030 0 0 0.2 0.2 {}
C {nfet.sym} 0 1200 0 0 {name=NMIT0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 1170 0 1 {name=l137 lab=VMT0}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=VDD}
C {lab_pin.sym} 20 1230 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 20 1200 0 1 {name=l140 lab=VSS}
T {1 fin, 40 nm: tail, gate at VDD} 60 1180 0 0 0.2 0.2 {}
C {pfet.sym} 400 900 0 0 {name=NMLD1 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 420 870 0 1 {name=l141 lab=VMD1}
C {lab_pin.sym} 380 900 0 0 {name=l142 lab=VMD1}
C {lab_pin.sym} 420 930 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l144 lab=VDD}
C {pfet.sym} 600 900 0 0 {name=NMLO1 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 620 870 0 1 {name=l145 lab=VM}
C {lab_pin.sym} 580 900 0 0 {name=l146 lab=VMD1}
C {lab_pin.sym} 620 930 0 1 {name=l147 lab=VDD}
C {lab_pin.sym} 620 900 0 1 {name=l148 lab=VDD}
C {nfet.sym} 400 1050 0 0 {name=NMIP1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 420 1020 0 1 {name=l149 lab=VMD1}
C {lab_pin.sym} 380 1050 0 0 {name=l150 lab=ISO1}
C {lab_pin.sym} 420 1080 0 1 {name=l151 lab=VMT1}
C {lab_pin.sym} 420 1050 0 1 {name=l152 lab=VSS}
C {nfet.sym} 600 1050 0 0 {name=NMIN1 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 620 1020 0 1 {name=l153 lab=VM}
C {lab_pin.sym} 580 1050 0 0 {name=l154 lab=VM}
C {lab_pin.sym} 620 1080 0 1 {name=l155 lab=VMT1}
C {lab_pin.sym} 620 1050 0 1 {name=l156 lab=VSS}
C {nfet.sym} 400 1200 0 0 {name=NMIT1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 420 1170 0 1 {name=l157 lab=VMT1}
C {lab_pin.sym} 380 1200 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 420 1230 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 420 1200 0 1 {name=l160 lab=VSS}
C {pfet.sym} 800 900 0 0 {name=NMLD2 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 820 870 0 1 {name=l161 lab=VMD2}
C {lab_pin.sym} 780 900 0 0 {name=l162 lab=VMD2}
C {lab_pin.sym} 820 930 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l164 lab=VDD}
C {pfet.sym} 1000 900 0 0 {name=NMLO2 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1020 870 0 1 {name=l165 lab=VM}
C {lab_pin.sym} 980 900 0 0 {name=l166 lab=VMD2}
C {lab_pin.sym} 1020 930 0 1 {name=l167 lab=VDD}
C {lab_pin.sym} 1020 900 0 1 {name=l168 lab=VDD}
C {nfet.sym} 800 1050 0 0 {name=NMIP2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 820 1020 0 1 {name=l169 lab=VMD2}
C {lab_pin.sym} 780 1050 0 0 {name=l170 lab=ISO2}
C {lab_pin.sym} 820 1080 0 1 {name=l171 lab=VMT2}
C {lab_pin.sym} 820 1050 0 1 {name=l172 lab=VSS}
C {nfet.sym} 1000 1050 0 0 {name=NMIN2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1020 1020 0 1 {name=l173 lab=VM}
C {lab_pin.sym} 980 1050 0 0 {name=l174 lab=VM}
C {lab_pin.sym} 1020 1080 0 1 {name=l175 lab=VMT2}
C {lab_pin.sym} 1020 1050 0 1 {name=l176 lab=VSS}
C {nfet.sym} 800 1200 0 0 {name=NMIT2 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 820 1170 0 1 {name=l177 lab=VMT2}
C {lab_pin.sym} 780 1200 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 820 1230 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 820 1200 0 1 {name=l180 lab=VSS}
C {pfet.sym} 1200 900 0 0 {name=NMLD3 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1220 870 0 1 {name=l181 lab=VMD3}
C {lab_pin.sym} 1180 900 0 0 {name=l182 lab=VMD3}
C {lab_pin.sym} 1220 930 0 1 {name=l183 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l184 lab=VDD}
C {pfet.sym} 1400 900 0 0 {name=NMLO3 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1420 870 0 1 {name=l185 lab=VM}
C {lab_pin.sym} 1380 900 0 0 {name=l186 lab=VMD3}
C {lab_pin.sym} 1420 930 0 1 {name=l187 lab=VDD}
C {lab_pin.sym} 1420 900 0 1 {name=l188 lab=VDD}
C {nfet.sym} 1200 1050 0 0 {name=NMIP3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1220 1020 0 1 {name=l189 lab=VMD3}
C {lab_pin.sym} 1180 1050 0 0 {name=l190 lab=ISO3}
C {lab_pin.sym} 1220 1080 0 1 {name=l191 lab=VMT3}
C {lab_pin.sym} 1220 1050 0 1 {name=l192 lab=VSS}
C {nfet.sym} 1400 1050 0 0 {name=NMIN3 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1420 1020 0 1 {name=l193 lab=VM}
C {lab_pin.sym} 1380 1050 0 0 {name=l194 lab=VM}
C {lab_pin.sym} 1420 1080 0 1 {name=l195 lab=VMT3}
C {lab_pin.sym} 1420 1050 0 1 {name=l196 lab=VSS}
C {nfet.sym} 1200 1200 0 0 {name=NMIT3 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 1170 0 1 {name=l197 lab=VMT3}
C {lab_pin.sym} 1180 1200 0 0 {name=l198 lab=VDD}
C {lab_pin.sym} 1220 1230 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 1220 1200 0 1 {name=l200 lab=VSS}
C {pfet.sym} 1600 900 0 0 {name=NMLD4 model=pmos_lvt l=20n nfin=48}
C {lab_pin.sym} 1620 870 0 1 {name=l201 lab=VMD4}
C {lab_pin.sym} 1580 900 0 0 {name=l202 lab=VMD4}
C {lab_pin.sym} 1620 930 0 1 {name=l203 lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l204 lab=VDD}
C {pfet.sym} 1800 900 0 0 {name=NMLO4 model=pmos_lvt l=20n nfin=18}
C {lab_pin.sym} 1820 870 0 1 {name=l205 lab=VM}
C {lab_pin.sym} 1780 900 0 0 {name=l206 lab=VMD4}
C {lab_pin.sym} 1820 930 0 1 {name=l207 lab=VDD}
C {lab_pin.sym} 1820 900 0 1 {name=l208 lab=VDD}
C {nfet.sym} 1600 1050 0 0 {name=NMIP4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1620 1020 0 1 {name=l209 lab=VMD4}
C {lab_pin.sym} 1580 1050 0 0 {name=l210 lab=ISO4}
C {lab_pin.sym} 1620 1080 0 1 {name=l211 lab=VMT4}
C {lab_pin.sym} 1620 1050 0 1 {name=l212 lab=VSS}
C {nfet.sym} 1800 1050 0 0 {name=NMIN4 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 1820 1020 0 1 {name=l213 lab=VM}
C {lab_pin.sym} 1780 1050 0 0 {name=l214 lab=VM}
C {lab_pin.sym} 1820 1080 0 1 {name=l215 lab=VMT4}
C {lab_pin.sym} 1820 1050 0 1 {name=l216 lab=VSS}
C {nfet.sym} 1600 1200 0 0 {name=NMIT4 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1620 1170 0 1 {name=l217 lab=VMT4}
C {lab_pin.sym} 1580 1200 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 1620 1230 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 1620 1200 0 1 {name=l220 lab=VSS}
C {capa.sym} 2200 950 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2200 920 0 1 {name=l221 lab=VM}
C {lab_pin.sym} 2200 980 0 1 {name=l222 lab=VSS}
T {wire load} 2220 940 0 0 0.2 0.2 {}
C {capa.sym} 2400 950 0 0 {name=C2 value="\{60f*cap_scale\}" m=1}
C {lab_pin.sym} 2400 920 0 1 {name=l223 lab=VM}
C {lab_pin.sym} 2400 980 0 1 {name=l224 lab=VSS}
T {holds VM against the servo ripple and the samplers' kickback. With 30 fF, REF edges one period apart moved VM by about 40 mV} 2420 940 0 0 0.2 0.2 {}
C {capa.sym} 0 1300 0 0 {name=CVMD0 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l225 lab=VMD0}
C {lab_pin.sym} 0 1330 0 1 {name=l226 lab=VSS}
C {capa.sym} 0 1400 0 0 {name=CVMT0 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l227 lab=VMT0}
C {lab_pin.sym} 0 1430 0 1 {name=l228 lab=VSS}
C {capa.sym} 200 1300 0 0 {name=CISO0 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 1270 0 1 {name=l229 lab=ISO0}
C {lab_pin.sym} 200 1330 0 1 {name=l230 lab=VSS}
C {capa.sym} 400 1300 0 0 {name=CVMD1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 1270 0 1 {name=l231 lab=VMD1}
C {lab_pin.sym} 400 1330 0 1 {name=l232 lab=VSS}
C {capa.sym} 400 1400 0 0 {name=CVMT1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 1370 0 1 {name=l233 lab=VMT1}
C {lab_pin.sym} 400 1430 0 1 {name=l234 lab=VSS}
C {capa.sym} 600 1300 0 0 {name=CISO1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 600 1270 0 1 {name=l235 lab=ISO1}
C {lab_pin.sym} 600 1330 0 1 {name=l236 lab=VSS}
C {capa.sym} 800 1300 0 0 {name=CVMD2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 1270 0 1 {name=l237 lab=VMD2}
C {lab_pin.sym} 800 1330 0 1 {name=l238 lab=VSS}
C {capa.sym} 800 1400 0 0 {name=CVMT2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 1370 0 1 {name=l239 lab=VMT2}
C {lab_pin.sym} 800 1430 0 1 {name=l240 lab=VSS}
C {capa.sym} 1000 1300 0 0 {name=CISO2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l241 lab=ISO2}
C {lab_pin.sym} 1000 1330 0 1 {name=l242 lab=VSS}
C {capa.sym} 1200 1300 0 0 {name=CVMD3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1270 0 1 {name=l243 lab=VMD3}
C {lab_pin.sym} 1200 1330 0 1 {name=l244 lab=VSS}
C {capa.sym} 1200 1400 0 0 {name=CVMT3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1370 0 1 {name=l245 lab=VMT3}
C {lab_pin.sym} 1200 1430 0 1 {name=l246 lab=VSS}
C {capa.sym} 1400 1300 0 0 {name=CISO3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1400 1270 0 1 {name=l247 lab=ISO3}
C {lab_pin.sym} 1400 1330 0 1 {name=l248 lab=VSS}
C {capa.sym} 1600 1300 0 0 {name=CVMD4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 1270 0 1 {name=l249 lab=VMD4}
C {lab_pin.sym} 1600 1330 0 1 {name=l250 lab=VSS}
C {capa.sym} 1600 1400 0 0 {name=CVMT4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 1370 0 1 {name=l251 lab=VMT4}
C {lab_pin.sym} 1600 1430 0 1 {name=l252 lab=VSS}
C {capa.sym} 1800 1300 0 0 {name=CISO4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1800 1270 0 1 {name=l253 lab=ISO4}
C {lab_pin.sym} 1800 1330 0 1 {name=l254 lab=VSS}
T {SAMPLER CLOCKS} 2200 -120 0 0 0.3 0.3 {}
T {The crossing samplers decide later than the threshold samplers, because their inputs cross near a rail. Each group gets its own clock buffer, and the crossing group's is slower by about that much.} 2200 -90 0 0 0.2 0.2 {}
C {pfet.sym} 2200 0 0 0 {name=NCTP1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2220 -30 0 1 {name=l255 lab=CKTB}
C {lab_pin.sym} 2180 0 0 0 {name=l256 lab=REF_B}
C {lab_pin.sym} 2220 30 0 1 {name=l257 lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=l258 lab=VDD}
T {32 fins: threshold group first stage, large so that the samplers decide soon after REF_B} 2260 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=NCTN1 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2220 70 0 1 {name=l259 lab=CKTB}
C {lab_pin.sym} 2180 100 0 0 {name=l260 lab=REF_B}
C {lab_pin.sym} 2220 130 0 1 {name=l261 lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=l262 lab=VSS}
C {pfet.sym} 2500 0 0 0 {name=NCTP2 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2520 -30 0 1 {name=l263 lab=CKT}
C {lab_pin.sym} 2480 0 0 0 {name=l264 lab=CKTB}
C {lab_pin.sym} 2520 30 0 1 {name=l265 lab=VDD}
C {lab_pin.sym} 2520 0 0 1 {name=l266 lab=VDD}
T {32 fins: drives five sampler tails and precharges} 2560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2500 100 0 0 {name=NCTN2 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2520 70 0 1 {name=l267 lab=CKT}
C {lab_pin.sym} 2480 100 0 0 {name=l268 lab=CKTB}
C {lab_pin.sym} 2520 130 0 1 {name=l269 lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=l270 lab=VSS}
C {pfet.sym} 2200 300 0 0 {name=NCXP1 model=pmos_lvt l=20n nfin=15}
C {lab_pin.sym} 2220 270 0 1 {name=l271 lab=CKXB}
C {lab_pin.sym} 2180 300 0 0 {name=l272 lab=REF_B}
C {lab_pin.sym} 2220 330 0 1 {name=l273 lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=l274 lab=VDD}
T {14 fins: crossing group, a weaker first stage sets the extra delay} 2260 280 0 0 0.2 0.2 {}
C {nfet.sym} 2200 400 0 0 {name=NCXN1 model=nmos_lvt l=20n nfin=15}
C {lab_pin.sym} 2220 370 0 1 {name=l275 lab=CKXB}
C {lab_pin.sym} 2180 400 0 0 {name=l276 lab=REF_B}
C {lab_pin.sym} 2220 430 0 1 {name=l277 lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l278 lab=VSS}
C {pfet.sym} 2500 300 0 0 {name=NCXP2 model=pmos_lvt l=20n nfin=40}
C {lab_pin.sym} 2520 270 0 1 {name=l279 lab=CKX}
C {lab_pin.sym} 2480 300 0 0 {name=l280 lab=CKXB}
C {lab_pin.sym} 2520 330 0 1 {name=l281 lab=VDD}
C {lab_pin.sym} 2520 300 0 1 {name=l282 lab=VDD}
T {40 fins: drives five sampler tails and precharges} 2560 280 0 0 0.2 0.2 {}
C {nfet.sym} 2500 400 0 0 {name=NCXN2 model=nmos_lvt l=20n nfin=40}
C {lab_pin.sym} 2520 370 0 1 {name=l283 lab=CKX}
C {lab_pin.sym} 2480 400 0 0 {name=l284 lab=CKXB}
C {lab_pin.sym} 2520 430 0 1 {name=l285 lab=VSS}
C {lab_pin.sym} 2520 400 0 1 {name=l286 lab=VSS}
C {capa.sym} 2800 1150 0 0 {name=CCKTB value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2800 1120 0 1 {name=l287 lab=CKTB}
C {lab_pin.sym} 2800 1180 0 1 {name=l288 lab=VSS}
C {capa.sym} 2900 1150 0 0 {name=CCKT value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2900 1120 0 1 {name=l289 lab=CKT}
C {lab_pin.sym} 2900 1180 0 1 {name=l290 lab=VSS}
C {capa.sym} 3000 1150 0 0 {name=CCKXB value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 3000 1120 0 1 {name=l291 lab=CKXB}
C {lab_pin.sym} 3000 1180 0 1 {name=l292 lab=VSS}
C {capa.sym} 3100 1150 0 0 {name=CCKX value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 3100 1120 0 1 {name=l293 lab=CKX}
C {lab_pin.sym} 3100 1180 0 1 {name=l294 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p295 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p296 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p297 lab=REF_B}
C {ipin.sym} -300 90 0 0 {name=p298 lab=P[4:0]}
C {opin.sym} -300 120 0 0 {name=p299 lab=T[9:0]}
