v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM} -600 0 0 0 0.3 0.3 {}
C {nfet.sym} 0 600 0 0 {name=NTAIL model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 570 0 1 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 600 0 0 {name=l2 lab=CK}
C {lab_pin.sym} 20 630 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 600 0 1 {name=l4 lab=VSS}
T {8 fins: turns the sampler on. A 16-fin tail kicked the isolated nodes harder} 60 580 0 0 0.2 0.2 {}
C {nfet.sym} -300 450 0 0 {name=NINP model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} -280 420 0 1 {name=l5 lab=SP}
C {lab_pin.sym} -320 450 0 0 {name=l6 lab=INP}
C {lab_pin.sym} -280 480 0 1 {name=l7 lab=TAIL}
C {lab_pin.sym} -280 450 0 1 {name=l8 lab=VSS}
T {32 fins: input offset about 5 mV sigma, gm above mid-rail} -240 430 0 0 0.2 0.2 {}
C {nfet.sym} 300 450 0 0 {name=NINN model=nmos_lvt l=20n nfin=32}
C {lab_pin.sym} 320 420 0 1 {name=l9 lab=SN}
C {lab_pin.sym} 280 450 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 320 480 0 1 {name=l11 lab=TAIL}
C {lab_pin.sym} 320 450 0 1 {name=l12 lab=VSS}
T {matches NINP} 360 430 0 0 0.2 0.2 {}
C {pfet.sym} -600 450 0 0 {name=NPINN model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} -580 420 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} -620 450 0 0 {name=l14 lab=INN}
C {lab_pin.sym} -580 480 0 1 {name=l15 lab=SP}
C {lab_pin.sym} -580 450 0 1 {name=l16 lab=VDD}
T {8 fins slvt: gm for crossings near ground. 16 and 24 fins moved no edge the right way and loaded the isolated nodes} -540 430 0 0 0.2 0.2 {}
C {pfet.sym} 600 450 0 0 {name=NPINP model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 620 420 0 1 {name=l17 lab=TAIL}
C {lab_pin.sym} 580 450 0 0 {name=l18 lab=INP}
C {lab_pin.sym} 620 480 0 1 {name=l19 lab=SN}
C {lab_pin.sym} 620 450 0 1 {name=l20 lab=VDD}
T {matches NPINN} 660 430 0 0 0.2 0.2 {}
C {nfet.sym} -900 450 0 0 {name=NLEANP model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} -880 420 0 1 {name=l21 lab=SP}
C {lab_pin.sym} -920 450 0 0 {name=l22 lab=BYP}
C {lab_pin.sym} -880 480 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} -880 450 0 1 {name=l24 lab=VSS}
T {1 fin: lean, gate on BYP, pulls SP while the sampler decides and moves the decision toward INP. Only the crossing samplers turn it on} -840 430 0 0 0.2 0.2 {}
C {nfet.sym} 900 450 0 0 {name=NLEANN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 420 0 1 {name=l25 lab=SN}
C {lab_pin.sym} 880 450 0 0 {name=l26 lab=BYN}
C {lab_pin.sym} 920 480 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 920 450 0 1 {name=l28 lab=VSS}
T {matches NLEANP} 960 430 0 0 0.2 0.2 {}
C {nfet.sym} -300 300 0 0 {name=NLATP model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} -280 270 0 1 {name=l29 lab=OUTN}
C {lab_pin.sym} -320 300 0 0 {name=l30 lab=OUTP}
C {lab_pin.sym} -280 330 0 1 {name=l31 lab=SP}
C {lab_pin.sym} -280 300 0 1 {name=l32 lab=VSS}
T {8 fins: regeneration, its offset divided by the input pair's gain} -240 280 0 0 0.2 0.2 {}
C {nfet.sym} 300 300 0 0 {name=NLATN model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 270 0 1 {name=l33 lab=OUTP}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=OUTN}
C {lab_pin.sym} 320 330 0 1 {name=l35 lab=SN}
C {lab_pin.sym} 320 300 0 1 {name=l36 lab=VSS}
T {matches NLATP} 360 280 0 0 0.2 0.2 {}
C {pfet.sym} -300 150 0 0 {name=NLOADP model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} -280 120 0 1 {name=l37 lab=OUTN}
C {lab_pin.sym} -320 150 0 0 {name=l38 lab=OUTP}
C {lab_pin.sym} -280 180 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} -280 150 0 1 {name=l40 lab=VDD}
T {8 fins: balanced with the latch nmos} -240 130 0 0 0.2 0.2 {}
C {pfet.sym} 300 150 0 0 {name=NLOADN model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 320 120 0 1 {name=l41 lab=OUTP}
C {lab_pin.sym} 280 150 0 0 {name=l42 lab=OUTN}
C {lab_pin.sym} 320 180 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 320 150 0 1 {name=l44 lab=VDD}
T {matches NLOADP} 360 130 0 0 0.2 0.2 {}
C {pfet.sym} -600 150 0 0 {name=NPREP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -580 120 0 1 {name=l45 lab=OUTN}
C {lab_pin.sym} -620 150 0 0 {name=l46 lab=CK}
C {lab_pin.sym} -580 180 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} -580 150 0 1 {name=l48 lab=VDD}
T {1 fin: precharge has the whole low phase} -540 130 0 0 0.2 0.2 {}
C {pfet.sym} 600 150 0 0 {name=NPREN model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 620 120 0 1 {name=l49 lab=OUTP}
C {lab_pin.sym} 580 150 0 0 {name=l50 lab=CK}
C {lab_pin.sym} 620 180 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 620 150 0 1 {name=l52 lab=VDD}
T {matches NPREP} 660 130 0 0 0.2 0.2 {}
C {pfet.sym} -900 150 0 0 {name=NPRESP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} -880 120 0 1 {name=l53 lab=SP}
C {lab_pin.sym} -920 150 0 0 {name=l54 lab=CK}
C {lab_pin.sym} -880 180 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} -880 150 0 1 {name=l56 lab=VDD}
T {1 fin: precharges SP, so the aperture does not depend on how long REF_B was low} -840 130 0 0 0.2 0.2 {}
C {pfet.sym} 900 150 0 0 {name=NPRESN model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 920 120 0 1 {name=l57 lab=SN}
C {lab_pin.sym} 880 150 0 0 {name=l58 lab=CK}
C {lab_pin.sym} 920 180 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 920 150 0 1 {name=l60 lab=VDD}
T {matches NPRESP} 960 130 0 0 0.2 0.2 {}
T {HOLD LATCH} 1200 0 0 0 0.3 0.3 {}
C {pfet.sym} 1200 100 0 0 {name=NSETP model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1220 70 0 1 {name=l61 lab=Q}
C {lab_pin.sym} 1180 100 0 0 {name=l62 lab=OUTN}
C {lab_pin.sym} 1220 130 0 1 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 100 0 1 {name=l64 lab=VDD}
T {2 fins: overpowers the 1-fin keeper nmos} 1260 80 0 0 0.2 0.2 {}
C {pfet.sym} 1500 100 0 0 {name=NSETN model=pmos_lvt l=20n nfin=2}
C {lab_pin.sym} 1520 70 0 1 {name=l65 lab=QB}
C {lab_pin.sym} 1480 100 0 0 {name=l66 lab=OUTP}
C {lab_pin.sym} 1520 130 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 1520 100 0 1 {name=l68 lab=VDD}
T {matches NSETP} 1560 80 0 0 0.2 0.2 {}
C {pfet.sym} 1200 300 0 0 {name=NKQP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 270 0 1 {name=l69 lab=Q}
C {lab_pin.sym} 1180 300 0 0 {name=l70 lab=QB}
C {lab_pin.sym} 1220 330 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l72 lab=VDD}
T {1 fin: keeper, weaker than the set pmos} 1260 280 0 0 0.2 0.2 {}
C {nfet.sym} 1200 400 0 0 {name=NKQN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1220 370 0 1 {name=l73 lab=Q}
C {lab_pin.sym} 1180 400 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 1220 430 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 400 0 1 {name=l76 lab=VSS}
T {1 fin: keeper} 1260 380 0 0 0.2 0.2 {}
C {pfet.sym} 1500 300 0 0 {name=NKBP model=pmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 270 0 1 {name=l77 lab=QB}
C {lab_pin.sym} 1480 300 0 0 {name=l78 lab=Q}
C {lab_pin.sym} 1520 330 0 1 {name=l79 lab=VDD}
C {lab_pin.sym} 1520 300 0 1 {name=l80 lab=VDD}
T {1 fin: keeper} 1560 280 0 0 0.2 0.2 {}
C {nfet.sym} 1500 400 0 0 {name=NKBN model=nmos_lvt l=20n nfin=1}
C {lab_pin.sym} 1520 370 0 1 {name=l81 lab=QB}
C {lab_pin.sym} 1480 400 0 0 {name=l82 lab=Q}
C {lab_pin.sym} 1520 430 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l84 lab=VSS}
T {1 fin: keeper} 1560 380 0 0 0.2 0.2 {}
T {WIRE LOADS} 0 720 0 0 0.3 0.3 {}
C {capa.sym} 0 800 0 0 {name=C1 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 0 770 0 1 {name=l85 lab=TAIL}
C {lab_pin.sym} 0 830 0 1 {name=l86 lab=VSS}
C {capa.sym} 100 800 0 0 {name=C2 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 100 770 0 1 {name=l87 lab=SP}
C {lab_pin.sym} 100 830 0 1 {name=l88 lab=VSS}
C {capa.sym} 200 800 0 0 {name=C3 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 200 770 0 1 {name=l89 lab=SN}
C {lab_pin.sym} 200 830 0 1 {name=l90 lab=VSS}
C {capa.sym} 300 800 0 0 {name=C4 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 300 770 0 1 {name=l91 lab=OUTP}
C {lab_pin.sym} 300 830 0 1 {name=l92 lab=VSS}
C {capa.sym} 400 800 0 0 {name=C5 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 400 770 0 1 {name=l93 lab=OUTN}
C {lab_pin.sym} 400 830 0 1 {name=l94 lab=VSS}
C {capa.sym} 500 800 0 0 {name=C6 value="\{cwire*cap_scale\}" m=1}
C {lab_pin.sym} 500 770 0 1 {name=l95 lab=QB}
C {lab_pin.sym} 500 830 0 1 {name=l96 lab=VSS}
C {iopin.sym} -1200 0 0 0 {name=p97 lab=VDD}
C {iopin.sym} -1200 30 0 0 {name=p98 lab=VSS}
C {ipin.sym} -1200 60 0 0 {name=p99 lab=CK}
C {ipin.sym} -1200 90 0 0 {name=p100 lab=INP}
C {ipin.sym} -1200 120 0 0 {name=p101 lab=INN}
C {ipin.sym} -1200 150 0 0 {name=p102 lab=BYP}
C {ipin.sym} -1200 180 0 0 {name=p103 lab=BYN}
C {opin.sym} -1200 210 0 0 {name=p104 lab=Q}
