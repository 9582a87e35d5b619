* Behavioural DCO: phase integrator with a period linear in the switched load

.subckt dco_behav VDD VSS FC6 FC5 FC4 FC3 FC2 FC1 FC0 FF63 FF62 FF61 FF60 FF59 FF58 FF57 FF56 FF55
+ FF54 FF53 FF52 FF51 FF50 FF49 FF48 FF47 FF46 FF45 FF44 FF43 FF42 FF41 FF40 FF39 FF38 FF37 FF36
+ FF35 FF34 FF33 FF32 FF31 FF30 FF29 FF28 FF27 FF26 FF25 FF24 FF23 FF22 FF21 FF20 FF19 FF18 FF17
+ FF16 FF15 FF14 FF13 FF12 FF11 FF10 FF9 FF8 FF7 FF6 FF5 FF4 FF3 FF2 FF1 FF0 P4 P3 P2 P1 P0 RING_PHASE
+ t0=133.3p tc=2.7p tf=0.108p tf2=0 edge=3 phase0=0 rout=200

* The coarse bits are thresholded smoothly around vdd/2. The fine units are summed in
* proportion to their voltage, so a code step follows the driver's ramp and the timestep
* control sees no corner.
.func on(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}

* LOAD CODES
Bcoarse coarse VSS V = 64*on(V(FC6)) + 32*on(V(FC5)) + 16*on(V(FC4)) + 8*on(V(FC3)) + 4*on(V(FC2)) +
+ 2*on(V(FC1)) + 1*on(V(FC0))
Bfine fine VSS V = (V(FF0) + V(FF1) + V(FF2) + V(FF3) + V(FF4) + V(FF5) + V(FF6) + V(FF7) + V(FF8) + V(FF9) +
+ V(FF10) + V(FF11) + V(FF12) + V(FF13) + V(FF14) + V(FF15) + V(FF16) + V(FF17) + V(FF18) +
+ V(FF19) + V(FF20) + V(FF21) + V(FF22) + V(FF23) + V(FF24) + V(FF25) + V(FF26) + V(FF27) +
+ V(FF28) + V(FF29) + V(FF30) + V(FF31) + V(FF32) + V(FF33) + V(FF34) + V(FF35) + V(FF36) +
+ V(FF37) + V(FF38) + V(FF39) + V(FF40) + V(FF41) + V(FF42) + V(FF43) + V(FF44) + V(FF45) +
+ V(FF46) + V(FF47) + V(FF48) + V(FF49) + V(FF50) + V(FF51) + V(FF52) + V(FF53) + V(FF54) +
+ V(FF55) + V(FF56) + V(FF57) + V(FF58) + V(FF59) + V(FF60) + V(FF61) + V(FF62) + V(FF63))/V(VDD, VSS)

* PHASE INTEGRATOR
* V(phase) counts DCO cycles from zero at the operating point.
Bfrequency frequency VSS V = 1/(1e9*({t0} + {tc}*V(coarse) + {tf}*V(fine) + {tf2}*V(fine)*V(fine)))
Aphase frequency phase cycles
.model cycles int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)

* Phase in cycles from a P0 rising edge, for the behavioural TDC
Bring_phase RING_PHASE VSS V = V(phase) + {phase0}

* RING NODES
Bp0 p0_int VSS V = V(VSS) + V(VDD, VSS)/2*(1 + tanh({edge}*sin(2*pi*(V(phase) + {phase0} - 0.0))))
Rp0 p0_int P0 {rout}
Bp1 p1_int VSS V = V(VSS) + V(VDD, VSS)/2*(1 + tanh({edge}*sin(2*pi*(V(phase) + {phase0} - 0.6))))
Rp1 p1_int P1 {rout}
Bp2 p2_int VSS V = V(VSS) + V(VDD, VSS)/2*(1 + tanh({edge}*sin(2*pi*(V(phase) + {phase0} - 1.2))))
Rp2 p2_int P2 {rout}
Bp3 p3_int VSS V = V(VSS) + V(VDD, VSS)/2*(1 + tanh({edge}*sin(2*pi*(V(phase) + {phase0} - 1.8))))
Rp3 p3_int P3 {rout}
Bp4 p4_int VSS V = V(VSS) + V(VDD, VSS)/2*(1 + tanh({edge}*sin(2*pi*(V(phase) + {phase0} - 2.4))))
Rp4 p4_int P4 {rout}
.ends dco_behav
