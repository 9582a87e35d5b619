* Behavioural DCO: phase integrator with a period linear in the switched load

.subckt dco_behav VDD VSS FC6 FC5 FC4 FC3 FC2 FC1 FC0 FF63 FF62 FF61 FF60 FF59 FF58 FF57 FF56 FF55
+ FF54 FF53 FF52 FF51 FF50 FF49 FF48 FF47 FF46 FF45 FF44 FF43 FF42 FF41 FF40 FF39 FF38 FF37 FF36
+ FF35 FF34 FF33 FF32 FF31 FF30 FF29 FF28 FF27 FF26 FF25 FF24 FF23 FF22 FF21 FF20 FF19 FF18 FF17
+ FF16 FF15 FF14 FF13 FF12 FF11 FF10 FF9 FF8 FF7 FF6 FF5 FF4 FF3 FF2 FF1 FF0 P4 P3 P2 P1 P0
+ t0=133.3p tc=2.7p tf=0.108p edge=3 phase0=0 rout=200

* Inputs are thresholded smoothly around vdd/2, so a code edge moves the frequency without a
* discontinuity that would stall the timestep control.
.func on(x) {0.5*(1 + tanh((x - vdd/2)/0.02))}

* LOAD CODES
Bcoarse coarse VSS V = 64*on(V(FC6)) + 32*on(V(FC5)) + 16*on(V(FC4)) + 8*on(V(FC3)) + 4*on(V(FC2)) +
+ 2*on(V(FC1)) + 1*on(V(FC0))
Bfine fine VSS V = on(V(FF0)) + on(V(FF1)) + on(V(FF2)) + on(V(FF3)) + on(V(FF4)) + on(V(FF5)) +
+ on(V(FF6)) + on(V(FF7)) + on(V(FF8)) + on(V(FF9)) + on(V(FF10)) + on(V(FF11)) + on(V(FF12)) +
+ on(V(FF13)) + on(V(FF14)) + on(V(FF15)) + on(V(FF16)) + on(V(FF17)) + on(V(FF18)) + on(V(FF19)) +
+ on(V(FF20)) + on(V(FF21)) + on(V(FF22)) + on(V(FF23)) + on(V(FF24)) + on(V(FF25)) + on(V(FF26)) +
+ on(V(FF27)) + on(V(FF28)) + on(V(FF29)) + on(V(FF30)) + on(V(FF31)) + on(V(FF32)) + on(V(FF33)) +
+ on(V(FF34)) + on(V(FF35)) + on(V(FF36)) + on(V(FF37)) + on(V(FF38)) + on(V(FF39)) + on(V(FF40)) +
+ on(V(FF41)) + on(V(FF42)) + on(V(FF43)) + on(V(FF44)) + on(V(FF45)) + on(V(FF46)) + on(V(FF47)) +
+ on(V(FF48)) + on(V(FF49)) + on(V(FF50)) + on(V(FF51)) + on(V(FF52)) + on(V(FF53)) + on(V(FF54)) +
+ on(V(FF55)) + on(V(FF56)) + on(V(FF57)) + on(V(FF58)) + on(V(FF59)) + on(V(FF60)) + on(V(FF61)) +
+ on(V(FF62)) + on(V(FF63))

* PHASE INTEGRATOR
* V(phase) counts DCO cycles from zero at the operating point.
Bfrequency frequency VSS V = 1/(1e9*({t0} + {tc}*V(coarse) + {tf}*V(fine)))
Aphase frequency phase cycles
.model cycles int(gain=1e9 out_ic=0 out_lower_limit=-1e12 out_upper_limit=1e12)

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
