* mystic-tick analog top

.subckt mystic_tick_analog VDD VSS REF_IN REF_B EN CLK_OUT
+ FC[6] FC[5] FC[4] FC[3] FC[2] FC[1] FC[0]
+ FF[63] FF[62] FF[61] FF[60] FF[59] FF[58] FF[57] FF[56] FF[55] FF[54] FF[53] FF[52] FF[51] FF[50] FF[49] FF[48]
+ FF[47] FF[46] FF[45] FF[44] FF[43] FF[42] FF[41] FF[40] FF[39] FF[38] FF[37] FF[36] FF[35] FF[34] FF[33] FF[32]
+ FF[31] FF[30] FF[29] FF[28] FF[27] FF[26] FF[25] FF[24] FF[23] FF[22] FF[21] FF[20] FF[19] FF[18] FF[17] FF[16]
+ FF[15] FF[14] FF[13] FF[12] FF[11] FF[10] FF[9] FF[8] FF[7] FF[6] FF[5] FF[4] FF[3] FF[2] FF[1] FF[0]
+ T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0]
+ CR[4] CR[3] CR[2] CR[1] CR[0] CN[4] CN[3] CN[2] CN[1] CN[0]

* OSCILLATOR
xdco VDD VSS FC[6] FC[5] FC[4] FC[3] FC[2] FC[1] FC[0]
+ FF[63] FF[62] FF[61] FF[60] FF[59] FF[58] FF[57] FF[56] FF[55] FF[54] FF[53] FF[52] FF[51] FF[50] FF[49] FF[48]
+ FF[47] FF[46] FF[45] FF[44] FF[43] FF[42] FF[41] FF[40] FF[39] FF[38] FF[37] FF[36] FF[35] FF[34] FF[33] FF[32]
+ FF[31] FF[30] FF[29] FF[28] FF[27] FF[26] FF[25] FF[24] FF[23] FF[22] FF[21] FF[20] FF[19] FF[18] FF[17] FF[16]
+ FF[15] FF[14] FF[13] FF[12] FF[11] FF[10] FF[9] FF[8] FF[7] FF[6] FF[5] FF[4] FF[3] FF[2] FF[1] FF[0]
+ P[4] P[3] P[2] P[1] P[0] dco

* VARIABLE PHASE
xckv VDD VSS P[0] CKV ckv_buffer
xcounter VDD VSS CKV Q[4] Q[3] Q[2] Q[1] Q[0] tspc_counter
xsampler VDD VSS REF_B CKV Q[4] Q[3] Q[2] Q[1] Q[0]
+ CR[4] CR[3] CR[2] CR[1] CR[0] CN[4] CN[3] CN[2] CN[1] CN[0] counter_sampler
xtdc VDD VSS REF_B P[4] P[3] P[2] P[1] P[0]
+ T[9] T[8] T[7] T[6] T[5] T[4] T[3] T[2] T[1] T[0] tdc

* REFERENCE AND OUTPUT
xref VDD VSS REF_IN REF_B ref_buffer
xout VDD VSS P[0] EN CLK_OUT out_buffer

* WIRE LOADS
cw_p0 P[0] VSS {cwire*cap_scale}
cw_p1 P[1] VSS {cwire*cap_scale}
cw_p2 P[2] VSS {cwire*cap_scale}
cw_p3 P[3] VSS {cwire*cap_scale}
cw_p4 P[4] VSS {cwire*cap_scale}
cw_ckv CKV VSS {cwire*cap_scale}
cw_q0 Q[0] VSS {cwire*cap_scale}
cw_q1 Q[1] VSS {cwire*cap_scale}
cw_q2 Q[2] VSS {cwire*cap_scale}
cw_q3 Q[3] VSS {cwire*cap_scale}
cw_q4 Q[4] VSS {cwire*cap_scale}
.ends mystic_tick_analog
