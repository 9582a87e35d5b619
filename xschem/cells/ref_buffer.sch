v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {pfet.sym} 0 0 0 0 {name=NP1 model=pmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=REF_M}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=REF_IN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {4 fins: small load on the external source, sharpens its slow edge} 60 -20 0 0 0.2 0.2 {}
C {nfet.sym} 0 150 0 0 {name=NN1 model=nmos_lvt l=20n nfin=4}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=REF_M}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=REF_IN}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=VSS}
T {4 fins: matches NP1} 60 130 0 0 0.2 0.2 {}
C {pfet.sym} 400 0 0 0 {name=NP2 model=pmos_lvt l=20n nfin=20}
C {lab_pin.sym} 420 -30 0 1 {name=l9 lab=REF_B}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=REF_M}
C {lab_pin.sym} 420 30 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 0 0 1 {name=l12 lab=VDD}
T {20 fins: fanout about 4, drives 20 samplers and the logic clock root} 460 -20 0 0 0.2 0.2 {}
C {nfet.sym} 400 150 0 0 {name=NN2 model=nmos_lvt l=20n nfin=20}
C {lab_pin.sym} 420 120 0 1 {name=l13 lab=REF_B}
C {lab_pin.sym} 380 150 0 0 {name=l14 lab=REF_M}
C {lab_pin.sym} 420 180 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 150 0 1 {name=l16 lab=VSS}
T {20 fins: matches NP2} 460 130 0 0 0.2 0.2 {}
C {capa.sym} 700 80 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 700 50 0 1 {name=l17 lab=REF_M}
C {lab_pin.sym} 700 110 0 1 {name=l18 lab=VSS}
T {wire load} 720 70 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 60 0 0 {name=p3 lab=REF_IN}
C {opin.sym} -300 90 0 0 {name=p4 lab=REF_B}
