v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tdc_sampler.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -40 -50 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 -10 0 0 {name=l3 lab=CKT}
C {lab_pin.sym} -40 10 0 0 {name=l4 lab=P[0]}
C {lab_pin.sym} -40 30 0 0 {name=l5 lab=VM}
C {lab_pin.sym} -40 50 0 0 {name=l6 lab=VM}
C {lab_pin.sym} 40 -50 0 1 {name=l7 lab=T[0]}
C {tdc_sampler.sym} 0 300 0 0 {name=x5}
C {lab_pin.sym} -40 250 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -40 270 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -40 290 0 0 {name=l10 lab=CKX}
C {lab_pin.sym} -40 310 0 0 {name=l11 lab=P[0]}
C {lab_pin.sym} -40 330 0 0 {name=l12 lab=P[1]}
C {lab_pin.sym} -40 350 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 40 250 0 1 {name=l14 lab=T[5]}
C {tdc_sampler.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 260 -50 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 260 -30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 260 -10 0 0 {name=l17 lab=CKT}
C {lab_pin.sym} 260 10 0 0 {name=l18 lab=P[1]}
C {lab_pin.sym} 260 30 0 0 {name=l19 lab=VM}
C {lab_pin.sym} 260 50 0 0 {name=l20 lab=VM}
C {lab_pin.sym} 340 -50 0 1 {name=l21 lab=T[1]}
C {tdc_sampler.sym} 300 300 0 0 {name=x6}
C {lab_pin.sym} 260 250 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 260 270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 260 290 0 0 {name=l24 lab=CKX}
C {lab_pin.sym} 260 310 0 0 {name=l25 lab=P[1]}
C {lab_pin.sym} 260 330 0 0 {name=l26 lab=P[2]}
C {lab_pin.sym} 260 350 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 340 250 0 1 {name=l28 lab=T[6]}
C {tdc_sampler.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 560 -50 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 560 -30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 560 -10 0 0 {name=l31 lab=CKT}
C {lab_pin.sym} 560 10 0 0 {name=l32 lab=P[2]}
C {lab_pin.sym} 560 30 0 0 {name=l33 lab=VM}
C {lab_pin.sym} 560 50 0 0 {name=l34 lab=VM}
C {lab_pin.sym} 640 -50 0 1 {name=l35 lab=T[2]}
C {tdc_sampler.sym} 600 300 0 0 {name=x7}
C {lab_pin.sym} 560 250 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 560 270 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 560 290 0 0 {name=l38 lab=CKX}
C {lab_pin.sym} 560 310 0 0 {name=l39 lab=P[2]}
C {lab_pin.sym} 560 330 0 0 {name=l40 lab=P[3]}
C {lab_pin.sym} 560 350 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 640 250 0 1 {name=l42 lab=T[7]}
C {tdc_sampler.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 860 -50 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 860 -30 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 860 -10 0 0 {name=l45 lab=CKT}
C {lab_pin.sym} 860 10 0 0 {name=l46 lab=P[3]}
C {lab_pin.sym} 860 30 0 0 {name=l47 lab=VM}
C {lab_pin.sym} 860 50 0 0 {name=l48 lab=VM}
C {lab_pin.sym} 940 -50 0 1 {name=l49 lab=T[3]}
C {tdc_sampler.sym} 900 300 0 0 {name=x8}
C {lab_pin.sym} 860 250 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 860 270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 860 290 0 0 {name=l52 lab=CKX}
C {lab_pin.sym} 860 310 0 0 {name=l53 lab=P[3]}
C {lab_pin.sym} 860 330 0 0 {name=l54 lab=P[4]}
C {lab_pin.sym} 860 350 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 940 250 0 1 {name=l56 lab=T[8]}
C {tdc_sampler.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1160 -50 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1160 -30 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1160 -10 0 0 {name=l59 lab=CKT}
C {lab_pin.sym} 1160 10 0 0 {name=l60 lab=P[4]}
C {lab_pin.sym} 1160 30 0 0 {name=l61 lab=VM}
C {lab_pin.sym} 1160 50 0 0 {name=l62 lab=VM}
C {lab_pin.sym} 1240 -50 0 1 {name=l63 lab=T[4]}
C {tdc_sampler.sym} 1200 300 0 0 {name=x9}
C {lab_pin.sym} 1160 250 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1160 270 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1160 290 0 0 {name=l66 lab=CKX}
C {lab_pin.sym} 1160 310 0 0 {name=l67 lab=P[4]}
C {lab_pin.sym} 1160 330 0 0 {name=l68 lab=P[0]}
C {lab_pin.sym} 1160 350 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1240 250 0 1 {name=l70 lab=T[9]}
T {THRESHOLD SAMPLERS} 0 -120 0 0 0.3 0.3 {}
T {CROSSING SAMPLERS} 0 180 0 0 0.3 0.3 {}
T {VM pin at VDD: the bypass pair leans toward INP, which moves the edge at the high crossing earlier and the one at the low crossing later} 0 210 0 0 0.2 0.2 {}
T {MID-RAIL REFERENCE} 0 560 0 0 0.3 0.3 {}
T {Five OTAs in unity gain, one per ring node, set VM where the ring nodes are high half the time. The dco edges are not symmetric, so this level tracks the corners where an inverter threshold does not.} 0 590 0 0 0.2 0.2 {}
C {pfet.sym} 0 700 0 0 {name=NMLD0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 670 0 1 {name=m1 lab=VMD0}
C {lab_pin.sym} -20 700 0 0 {name=m2 lab=VMD0}
C {lab_pin.sym} 20 730 0 1 {name=m3 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=m4 lab=VDD}
T {2 fins: mirror diode} 60 680 0 0 0.2 0.2 {}
C {pfet.sym} 200 700 0 0 {name=NMLO0 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 220 670 0 1 {name=m5 lab=VM}
C {lab_pin.sym} 180 700 0 0 {name=m6 lab=VMD0}
C {lab_pin.sym} 220 730 0 1 {name=m7 lab=VDD}
C {lab_pin.sym} 220 700 0 1 {name=m8 lab=VDD}
T {2 fins: mirror output} 260 680 0 0 0.2 0.2 {}
C {nfet.sym} 0 850 0 0 {name=NMIP0 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 820 0 1 {name=m9 lab=VMD0}
C {lab_pin.sym} -20 850 0 0 {name=m10 lab=P[0]}
C {lab_pin.sym} 20 880 0 1 {name=m11 lab=VMT0}
C {lab_pin.sym} 20 850 0 1 {name=m12 lab=VSS}
T {4 fins: ring input, the same gate load on every node} 60 830 0 0 0.2 0.2 {}
C {nfet.sym} 200 850 0 0 {name=NMIN0 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 220 820 0 1 {name=m13 lab=VM}
C {lab_pin.sym} 180 850 0 0 {name=m14 lab=VM}
C {lab_pin.sym} 220 880 0 1 {name=m15 lab=VMT0}
C {lab_pin.sym} 220 850 0 1 {name=m16 lab=VSS}
T {8 fins: twice the ring input, sets VM about 27 mV lower, where rising and falling ring edges sample evenly} 260 830 0 0 0.2 0.2 {}
C {nfet.sym} 0 1000 0 0 {name=NMIT0 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 20 970 0 1 {name=m17 lab=VMT0}
C {lab_pin.sym} -20 1000 0 0 {name=m18 lab=VDD}
C {lab_pin.sym} 20 1030 0 1 {name=m19 lab=VSS}
C {lab_pin.sym} 20 1000 0 1 {name=m20 lab=VSS}
T {1 fin, 40 nm: tail of a few uA} 60 980 0 0 0.2 0.2 {}
C {pfet.sym} 400 700 0 0 {name=NMLD1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 420 670 0 1 {name=m21 lab=VMD1}
C {lab_pin.sym} 380 700 0 0 {name=m22 lab=VMD1}
C {lab_pin.sym} 420 730 0 1 {name=m23 lab=VDD}
C {lab_pin.sym} 420 700 0 1 {name=m24 lab=VDD}
C {pfet.sym} 600 700 0 0 {name=NMLO1 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 620 670 0 1 {name=m25 lab=VM}
C {lab_pin.sym} 580 700 0 0 {name=m26 lab=VMD1}
C {lab_pin.sym} 620 730 0 1 {name=m27 lab=VDD}
C {lab_pin.sym} 620 700 0 1 {name=m28 lab=VDD}
C {nfet.sym} 400 850 0 0 {name=NMIP1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 420 820 0 1 {name=m29 lab=VMD1}
C {lab_pin.sym} 380 850 0 0 {name=m30 lab=P[1]}
C {lab_pin.sym} 420 880 0 1 {name=m31 lab=VMT1}
C {lab_pin.sym} 420 850 0 1 {name=m32 lab=VSS}
C {nfet.sym} 600 850 0 0 {name=NMIN1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 620 820 0 1 {name=m33 lab=VM}
C {lab_pin.sym} 580 850 0 0 {name=m34 lab=VM}
C {lab_pin.sym} 620 880 0 1 {name=m35 lab=VMT1}
C {lab_pin.sym} 620 850 0 1 {name=m36 lab=VSS}
C {nfet.sym} 400 1000 0 0 {name=NMIT1 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 420 970 0 1 {name=m37 lab=VMT1}
C {lab_pin.sym} 380 1000 0 0 {name=m38 lab=VDD}
C {lab_pin.sym} 420 1030 0 1 {name=m39 lab=VSS}
C {lab_pin.sym} 420 1000 0 1 {name=m40 lab=VSS}
C {pfet.sym} 800 700 0 0 {name=NMLD2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 820 670 0 1 {name=m41 lab=VMD2}
C {lab_pin.sym} 780 700 0 0 {name=m42 lab=VMD2}
C {lab_pin.sym} 820 730 0 1 {name=m43 lab=VDD}
C {lab_pin.sym} 820 700 0 1 {name=m44 lab=VDD}
C {pfet.sym} 1000 700 0 0 {name=NMLO2 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1020 670 0 1 {name=m45 lab=VM}
C {lab_pin.sym} 980 700 0 0 {name=m46 lab=VMD2}
C {lab_pin.sym} 1020 730 0 1 {name=m47 lab=VDD}
C {lab_pin.sym} 1020 700 0 1 {name=m48 lab=VDD}
C {nfet.sym} 800 850 0 0 {name=NMIP2 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 820 820 0 1 {name=m49 lab=VMD2}
C {lab_pin.sym} 780 850 0 0 {name=m50 lab=P[2]}
C {lab_pin.sym} 820 880 0 1 {name=m51 lab=VMT2}
C {lab_pin.sym} 820 850 0 1 {name=m52 lab=VSS}
C {nfet.sym} 1000 850 0 0 {name=NMIN2 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1020 820 0 1 {name=m53 lab=VM}
C {lab_pin.sym} 980 850 0 0 {name=m54 lab=VM}
C {lab_pin.sym} 1020 880 0 1 {name=m55 lab=VMT2}
C {lab_pin.sym} 1020 850 0 1 {name=m56 lab=VSS}
C {nfet.sym} 800 1000 0 0 {name=NMIT2 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 820 970 0 1 {name=m57 lab=VMT2}
C {lab_pin.sym} 780 1000 0 0 {name=m58 lab=VDD}
C {lab_pin.sym} 820 1030 0 1 {name=m59 lab=VSS}
C {lab_pin.sym} 820 1000 0 1 {name=m60 lab=VSS}
C {pfet.sym} 1200 700 0 0 {name=NMLD3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 670 0 1 {name=m61 lab=VMD3}
C {lab_pin.sym} 1180 700 0 0 {name=m62 lab=VMD3}
C {lab_pin.sym} 1220 730 0 1 {name=m63 lab=VDD}
C {lab_pin.sym} 1220 700 0 1 {name=m64 lab=VDD}
C {pfet.sym} 1400 700 0 0 {name=NMLO3 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1420 670 0 1 {name=m65 lab=VM}
C {lab_pin.sym} 1380 700 0 0 {name=m66 lab=VMD3}
C {lab_pin.sym} 1420 730 0 1 {name=m67 lab=VDD}
C {lab_pin.sym} 1420 700 0 1 {name=m68 lab=VDD}
C {nfet.sym} 1200 850 0 0 {name=NMIP3 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1220 820 0 1 {name=m69 lab=VMD3}
C {lab_pin.sym} 1180 850 0 0 {name=m70 lab=P[3]}
C {lab_pin.sym} 1220 880 0 1 {name=m71 lab=VMT3}
C {lab_pin.sym} 1220 850 0 1 {name=m72 lab=VSS}
C {nfet.sym} 1400 850 0 0 {name=NMIN3 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1420 820 0 1 {name=m73 lab=VM}
C {lab_pin.sym} 1380 850 0 0 {name=m74 lab=VM}
C {lab_pin.sym} 1420 880 0 1 {name=m75 lab=VMT3}
C {lab_pin.sym} 1420 850 0 1 {name=m76 lab=VSS}
C {nfet.sym} 1200 1000 0 0 {name=NMIT3 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1220 970 0 1 {name=m77 lab=VMT3}
C {lab_pin.sym} 1180 1000 0 0 {name=m78 lab=VDD}
C {lab_pin.sym} 1220 1030 0 1 {name=m79 lab=VSS}
C {lab_pin.sym} 1220 1000 0 1 {name=m80 lab=VSS}
C {pfet.sym} 1600 700 0 0 {name=NMLD4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1620 670 0 1 {name=m81 lab=VMD4}
C {lab_pin.sym} 1580 700 0 0 {name=m82 lab=VMD4}
C {lab_pin.sym} 1620 730 0 1 {name=m83 lab=VDD}
C {lab_pin.sym} 1620 700 0 1 {name=m84 lab=VDD}
C {pfet.sym} 1800 700 0 0 {name=NMLO4 model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1820 670 0 1 {name=m85 lab=VM}
C {lab_pin.sym} 1780 700 0 0 {name=m86 lab=VMD4}
C {lab_pin.sym} 1820 730 0 1 {name=m87 lab=VDD}
C {lab_pin.sym} 1820 700 0 1 {name=m88 lab=VDD}
C {nfet.sym} 1600 850 0 0 {name=NMIP4 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 1620 820 0 1 {name=m89 lab=VMD4}
C {lab_pin.sym} 1580 850 0 0 {name=m90 lab=P[4]}
C {lab_pin.sym} 1620 880 0 1 {name=m91 lab=VMT4}
C {lab_pin.sym} 1620 850 0 1 {name=m92 lab=VSS}
C {nfet.sym} 1800 850 0 0 {name=NMIN4 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1820 820 0 1 {name=m93 lab=VM}
C {lab_pin.sym} 1780 850 0 0 {name=m94 lab=VM}
C {lab_pin.sym} 1820 880 0 1 {name=m95 lab=VMT4}
C {lab_pin.sym} 1820 850 0 1 {name=m96 lab=VSS}
C {nfet.sym} 1600 1000 0 0 {name=NMIT4 model=nmos_lvt l=40n nfin=1}
C {lab_pin.sym} 1620 970 0 1 {name=m97 lab=VMT4}
C {lab_pin.sym} 1580 1000 0 0 {name=m98 lab=VDD}
C {lab_pin.sym} 1620 1030 0 1 {name=m99 lab=VSS}
C {lab_pin.sym} 1620 1000 0 1 {name=m100 lab=VSS}
C {capa.sym} 2200 750 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2200 720 0 1 {name=m101 lab=VM}
C {lab_pin.sym} 2200 780 0 1 {name=m102 lab=VSS}
T {wire load} 2220 740 0 0 0.2 0.2 {}
C {capa.sym} 2400 750 0 0 {name=C2 value="\{30f*cap_scale\}" m=1}
C {lab_pin.sym} 2400 720 0 1 {name=m103 lab=VM}
C {lab_pin.sym} 2400 780 0 1 {name=m104 lab=VSS}
T {keeps the servo ripple and the kickback of ten samplers small} 2420 740 0 0 0.2 0.2 {}
C {capa.sym} 0 1100 0 0 {name=CVMD0 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 1070 0 1 {name=m105 lab=VMD0}
C {lab_pin.sym} 0 1130 0 1 {name=m106 lab=VSS}
C {capa.sym} 0 1200 0 0 {name=CVMT0 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 1170 0 1 {name=m107 lab=VMT0}
C {lab_pin.sym} 0 1230 0 1 {name=m108 lab=VSS}
C {capa.sym} 400 1100 0 0 {name=CVMD1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 1070 0 1 {name=m109 lab=VMD1}
C {lab_pin.sym} 400 1130 0 1 {name=m110 lab=VSS}
C {capa.sym} 400 1200 0 0 {name=CVMT1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 1170 0 1 {name=m111 lab=VMT1}
C {lab_pin.sym} 400 1230 0 1 {name=m112 lab=VSS}
C {capa.sym} 800 1100 0 0 {name=CVMD2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 1070 0 1 {name=m113 lab=VMD2}
C {lab_pin.sym} 800 1130 0 1 {name=m114 lab=VSS}
C {capa.sym} 800 1200 0 0 {name=CVMT2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 800 1170 0 1 {name=m115 lab=VMT2}
C {lab_pin.sym} 800 1230 0 1 {name=m116 lab=VSS}
C {capa.sym} 1200 1100 0 0 {name=CVMD3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1070 0 1 {name=m117 lab=VMD3}
C {lab_pin.sym} 1200 1130 0 1 {name=m118 lab=VSS}
C {capa.sym} 1200 1200 0 0 {name=CVMT3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1200 1170 0 1 {name=m119 lab=VMT3}
C {lab_pin.sym} 1200 1230 0 1 {name=m120 lab=VSS}
C {capa.sym} 1600 1100 0 0 {name=CVMD4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 1070 0 1 {name=m121 lab=VMD4}
C {lab_pin.sym} 1600 1130 0 1 {name=m122 lab=VSS}
C {capa.sym} 1600 1200 0 0 {name=CVMT4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 1600 1170 0 1 {name=m123 lab=VMT4}
C {lab_pin.sym} 1600 1230 0 1 {name=m124 lab=VSS}
T {SAMPLER CLOCKS} 2200 -120 0 0 0.3 0.3 {}
T {The crossing samplers decide about 5 ps later than the threshold samplers, because their inputs cross near a rail. Each group gets its own clock buffer, and the crossing group's is slower by about that much.} 2200 -90 0 0 0.2 0.2 {}
C {pfet.sym} 2200 0 0 0 {name=NCTP1 model=pmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2220 -30 0 1 {name=kNCTP1d lab=CKTB}
C {lab_pin.sym} 2180 0 0 0 {name=kNCTP1g lab=REF_B}
C {lab_pin.sym} 2220 30 0 1 {name=kNCTP1s lab=VDD}
C {lab_pin.sym} 2220 0 0 1 {name=kNCTP1b lab=VDD}
T {32 fins: threshold group first stage, large so that the samplers decide soon after REF_B and the switch margins keep the TDC delay} 2260 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2200 100 0 0 {name=NCTN1 model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 2220 70 0 1 {name=kNCTN1d lab=CKTB}
C {lab_pin.sym} 2180 100 0 0 {name=kNCTN1g lab=REF_B}
C {lab_pin.sym} 2220 130 0 1 {name=kNCTN1s lab=VSS}
C {lab_pin.sym} 2220 100 0 1 {name=kNCTN1b lab=VSS}
C {pfet.sym} 2500 0 0 0 {name=NCTP2 model=pmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2520 -30 0 1 {name=kNCTP2d lab=CKT}
C {lab_pin.sym} 2480 0 0 0 {name=kNCTP2g lab=CKTB}
C {lab_pin.sym} 2520 30 0 1 {name=kNCTP2s lab=VDD}
C {lab_pin.sym} 2520 0 0 1 {name=kNCTP2b lab=VDD}
T {16 fins: drives five sampler tails and precharges} 2560 -20 0 0 0.2 0.2 {}
C {nfet.sym} 2500 100 0 0 {name=NCTN2 model=nmos_lvt l=20n nfin=16}
C {lab_pin.sym} 2520 70 0 1 {name=kNCTN2d lab=CKT}
C {lab_pin.sym} 2480 100 0 0 {name=kNCTN2g lab=CKTB}
C {lab_pin.sym} 2520 130 0 1 {name=kNCTN2s lab=VSS}
C {lab_pin.sym} 2520 100 0 1 {name=kNCTN2b lab=VSS}
C {pfet.sym} 2200 300 0 0 {name=NCXP1 model=pmos_lvt l=20n nfin=7}
C {lab_pin.sym} 2220 270 0 1 {name=kNCXP1d lab=CKXB}
C {lab_pin.sym} 2180 300 0 0 {name=kNCXP1g lab=REF_B}
C {lab_pin.sym} 2220 330 0 1 {name=kNCXP1s lab=VDD}
C {lab_pin.sym} 2220 300 0 1 {name=kNCXP1b lab=VDD}
T {7 fins: crossing group, a weaker first stage sets the extra delay} 2260 280 0 0 0.2 0.2 {}
C {nfet.sym} 2200 400 0 0 {name=NCXN1 model=nmos_lvt l=20n nfin=7}
C {lab_pin.sym} 2220 370 0 1 {name=kNCXN1d lab=CKXB}
C {lab_pin.sym} 2180 400 0 0 {name=kNCXN1g lab=REF_B}
C {lab_pin.sym} 2220 430 0 1 {name=kNCXN1s lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=kNCXN1b lab=VSS}
C {pfet.sym} 2500 300 0 0 {name=NCXP2 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2520 270 0 1 {name=kNCXP2d lab=CKX}
C {lab_pin.sym} 2480 300 0 0 {name=kNCXP2g lab=CKXB}
C {lab_pin.sym} 2520 330 0 1 {name=kNCXP2s lab=VDD}
C {lab_pin.sym} 2520 300 0 1 {name=kNCXP2b lab=VDD}
T {20 fins: drives five sampler tails and precharges} 2560 280 0 0 0.2 0.2 {}
C {nfet.sym} 2500 400 0 0 {name=NCXN2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 2520 370 0 1 {name=kNCXN2d lab=CKX}
C {lab_pin.sym} 2480 400 0 0 {name=kNCXN2g lab=CKXB}
C {lab_pin.sym} 2520 430 0 1 {name=kNCXN2s lab=VSS}
C {lab_pin.sym} 2520 400 0 1 {name=kNCXN2b lab=VSS}
C {capa.sym} 2800 750 0 0 {name=CCKTB value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2800 720 0 0 {name=kCCKTBa lab=CKTB}
C {lab_pin.sym} 2800 780 0 0 {name=kCCKTBb lab=VSS}
C {capa.sym} 2900 750 0 0 {name=CCKT value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 2900 720 0 0 {name=kCCKTa lab=CKT}
C {lab_pin.sym} 2900 780 0 0 {name=kCCKTb lab=VSS}
C {capa.sym} 3000 750 0 0 {name=CCKXB value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 3000 720 0 0 {name=kCCKXBa lab=CKXB}
C {lab_pin.sym} 3000 780 0 0 {name=kCCKXBb lab=VSS}
C {capa.sym} 3100 750 0 0 {name=CCKX value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 3100 720 0 0 {name=kCCKXa lab=CKX}
C {lab_pin.sym} 3100 780 0 0 {name=kCCKXb lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=REF_B}
C {ipin.sym} -300 90 0 0 {name=p4 lab=P[4:0]}
C {opin.sym} -300 120 0 0 {name=p5 lab=T[9:0]}
