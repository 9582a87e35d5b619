v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {tdc_sampler.sym} 0 0 0 0 {name=x0}
C {lab_pin.sym} -40 -50 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -40 -30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -40 -10 0 0 {name=l3 lab=REF_B}
C {lab_pin.sym} -40 10 0 0 {name=l4 lab=P[0]}
C {lab_pin.sym} -40 30 0 0 {name=l5 lab=VM}
C {lab_pin.sym} -40 50 0 0 {name=l6 lab=VM}
C {lab_pin.sym} 40 -50 0 1 {name=l7 lab=T[0]}
C {tdc_sampler.sym} 0 300 0 0 {name=x5}
C {lab_pin.sym} -40 250 0 0 {name=l8 lab=VDD}
C {lab_pin.sym} -40 270 0 0 {name=l9 lab=VSS}
C {lab_pin.sym} -40 290 0 0 {name=l10 lab=REF_B}
C {lab_pin.sym} -40 310 0 0 {name=l11 lab=P[0]}
C {lab_pin.sym} -40 330 0 0 {name=l12 lab=P[1]}
C {lab_pin.sym} -40 350 0 0 {name=l13 lab=VM}
C {lab_pin.sym} 40 250 0 1 {name=l14 lab=T[5]}
C {tdc_sampler.sym} 300 0 0 0 {name=x1}
C {lab_pin.sym} 260 -50 0 0 {name=l15 lab=VDD}
C {lab_pin.sym} 260 -30 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} 260 -10 0 0 {name=l17 lab=REF_B}
C {lab_pin.sym} 260 10 0 0 {name=l18 lab=P[1]}
C {lab_pin.sym} 260 30 0 0 {name=l19 lab=VM}
C {lab_pin.sym} 260 50 0 0 {name=l20 lab=VM}
C {lab_pin.sym} 340 -50 0 1 {name=l21 lab=T[1]}
C {tdc_sampler.sym} 300 300 0 0 {name=x6}
C {lab_pin.sym} 260 250 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 260 270 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 260 290 0 0 {name=l24 lab=REF_B}
C {lab_pin.sym} 260 310 0 0 {name=l25 lab=P[1]}
C {lab_pin.sym} 260 330 0 0 {name=l26 lab=P[2]}
C {lab_pin.sym} 260 350 0 0 {name=l27 lab=VM}
C {lab_pin.sym} 340 250 0 1 {name=l28 lab=T[6]}
C {tdc_sampler.sym} 600 0 0 0 {name=x2}
C {lab_pin.sym} 560 -50 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 560 -30 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 560 -10 0 0 {name=l31 lab=REF_B}
C {lab_pin.sym} 560 10 0 0 {name=l32 lab=P[2]}
C {lab_pin.sym} 560 30 0 0 {name=l33 lab=VM}
C {lab_pin.sym} 560 50 0 0 {name=l34 lab=VM}
C {lab_pin.sym} 640 -50 0 1 {name=l35 lab=T[2]}
C {tdc_sampler.sym} 600 300 0 0 {name=x7}
C {lab_pin.sym} 560 250 0 0 {name=l36 lab=VDD}
C {lab_pin.sym} 560 270 0 0 {name=l37 lab=VSS}
C {lab_pin.sym} 560 290 0 0 {name=l38 lab=REF_B}
C {lab_pin.sym} 560 310 0 0 {name=l39 lab=P[2]}
C {lab_pin.sym} 560 330 0 0 {name=l40 lab=P[3]}
C {lab_pin.sym} 560 350 0 0 {name=l41 lab=VM}
C {lab_pin.sym} 640 250 0 1 {name=l42 lab=T[7]}
C {tdc_sampler.sym} 900 0 0 0 {name=x3}
C {lab_pin.sym} 860 -50 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 860 -30 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 860 -10 0 0 {name=l45 lab=REF_B}
C {lab_pin.sym} 860 10 0 0 {name=l46 lab=P[3]}
C {lab_pin.sym} 860 30 0 0 {name=l47 lab=VM}
C {lab_pin.sym} 860 50 0 0 {name=l48 lab=VM}
C {lab_pin.sym} 940 -50 0 1 {name=l49 lab=T[3]}
C {tdc_sampler.sym} 900 300 0 0 {name=x8}
C {lab_pin.sym} 860 250 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 860 270 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 860 290 0 0 {name=l52 lab=REF_B}
C {lab_pin.sym} 860 310 0 0 {name=l53 lab=P[3]}
C {lab_pin.sym} 860 330 0 0 {name=l54 lab=P[4]}
C {lab_pin.sym} 860 350 0 0 {name=l55 lab=VM}
C {lab_pin.sym} 940 250 0 1 {name=l56 lab=T[8]}
C {tdc_sampler.sym} 1200 0 0 0 {name=x4}
C {lab_pin.sym} 1160 -50 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1160 -30 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1160 -10 0 0 {name=l59 lab=REF_B}
C {lab_pin.sym} 1160 10 0 0 {name=l60 lab=P[4]}
C {lab_pin.sym} 1160 30 0 0 {name=l61 lab=VM}
C {lab_pin.sym} 1160 50 0 0 {name=l62 lab=VM}
C {lab_pin.sym} 1240 -50 0 1 {name=l63 lab=T[4]}
C {tdc_sampler.sym} 1200 300 0 0 {name=x9}
C {lab_pin.sym} 1160 250 0 0 {name=l64 lab=VDD}
C {lab_pin.sym} 1160 270 0 0 {name=l65 lab=VSS}
C {lab_pin.sym} 1160 290 0 0 {name=l66 lab=REF_B}
C {lab_pin.sym} 1160 310 0 0 {name=l67 lab=P[4]}
C {lab_pin.sym} 1160 330 0 0 {name=l68 lab=P[0]}
C {lab_pin.sym} 1160 350 0 0 {name=l69 lab=VM}
C {lab_pin.sym} 1240 250 0 1 {name=l70 lab=T[9]}
T {THRESHOLD SAMPLERS} 0 -120 0 0 0.3 0.3 {}
T {CROSSING SAMPLERS} 0 180 0 0 0.3 0.3 {}
C {nfet.sym} 0 800 0 0 {name=NMIDN model=nmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 770 0 1 {name=l71 lab=VM}
C {lab_pin.sym} -20 800 0 0 {name=l72 lab=VM}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=VSS}
C {lab_pin.sym} 20 800 0 1 {name=l74 lab=VSS}
T {2 fins, input tied to output: ring switching threshold, same sizes as the buffer input stage} 60 780 0 0 0.2 0.2 {}
C {pfet.sym} 0 650 0 0 {name=NMIDP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 20 620 0 1 {name=l75 lab=VM}
C {lab_pin.sym} -20 650 0 0 {name=l76 lab=VM}
C {lab_pin.sym} 20 680 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 20 650 0 1 {name=l78 lab=VDD}
T {2 fins: same P/N ratio as the ring stage} 60 630 0 0 0.2 0.2 {}
C {capa.sym} 500 750 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 500 720 0 1 {name=l79 lab=VM}
C {lab_pin.sym} 500 780 0 1 {name=l80 lab=VSS}
T {wire load} 520 740 0 0 0.2 0.2 {}
C {capa.sym} 700 750 0 0 {name=C2 value="\{10f*cap_scale\}" m=1}
C {lab_pin.sym} 700 720 0 1 {name=l81 lab=VM}
C {lab_pin.sym} 700 780 0 1 {name=l82 lab=VSS}
T {holds VM against the kickback of ten samplers} 720 740 0 0 0.2 0.2 {}
T {MID-RAIL REFERENCE} 0 560 0 0 0.3 0.3 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=REF_B}
C {ipin.sym} -300 90 0 0 {name=p4 lab=P[4:0]}
C {opin.sym} -300 120 0 0 {name=p5 lab=T[9:0]}
