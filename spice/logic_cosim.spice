.subckt adpll_logic VDD VSS REF_B T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 CR4 CR3 CR2 CR1 CR0 CN4
+ CN3 CN2 CN1 CN0 FC6 FC5 FC4 FC3 FC2 FC1 FC0 FF63 FF62 FF61 FF60 FF59 FF58 FF57 FF56
+ FF55 FF54 FF53 FF52 FF51 FF50 FF49 FF48 FF47 FF46 FF45 FF44 FF43 FF42 FF41 FF40 FF39
+ FF38 FF37 FF36 FF35 FF34 FF33 FF32 FF31 FF30 FF29 FF28 FF27 FF26 FF25 FF24 FF23 FF22
+ FF21 FF20 FF19 FF18 FF17 FF16 FF15 FF14 FF13 FF12 FF11 FF10 FF9 FF8 FF7 FF6 FF5 FF4
+ FF3 FF2 FF1 FF0 EN RST_N
+ nr=943718 gain=25600 preset_coarse=64 preset_fine=8192 phase_offset=32768

* INPUT PINS
* Each input is loaded like a DFFHQNx1 D pin, a 3-fin rvt pair (0.62 fF on
* INVx1_ASAP7_75t_R at tt). Port nets get their wire load from the level above.
cpin_ref_b REF_B VSS {0.6f*cap_scale}
cpin_rst_n RST_N VSS {0.6f*cap_scale}
cpin_t9 T9 VSS {0.6f*cap_scale}
cpin_t8 T8 VSS {0.6f*cap_scale}
cpin_t7 T7 VSS {0.6f*cap_scale}
cpin_t6 T6 VSS {0.6f*cap_scale}
cpin_t5 T5 VSS {0.6f*cap_scale}
cpin_t4 T4 VSS {0.6f*cap_scale}
cpin_t3 T3 VSS {0.6f*cap_scale}
cpin_t2 T2 VSS {0.6f*cap_scale}
cpin_t1 T1 VSS {0.6f*cap_scale}
cpin_t0 T0 VSS {0.6f*cap_scale}
cpin_cr4 CR4 VSS {0.6f*cap_scale}
cpin_cr3 CR3 VSS {0.6f*cap_scale}
cpin_cr2 CR2 VSS {0.6f*cap_scale}
cpin_cr1 CR1 VSS {0.6f*cap_scale}
cpin_cr0 CR0 VSS {0.6f*cap_scale}
cpin_cn4 CN4 VSS {0.6f*cap_scale}
cpin_cn3 CN3 VSS {0.6f*cap_scale}
cpin_cn2 CN2 VSS {0.6f*cap_scale}
cpin_cn1 CN1 VSS {0.6f*cap_scale}
cpin_cn0 CN0 VSS {0.6f*cap_scale}

* INPUT BRIDGES
ain [REF_B RST_N T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 CR4 CR3 CR2 CR1 CR0 CN4 CN3 CN2 CN1 CN0]
+ [d_ref_b d_rst_n d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cr4 d_cr3 d_cr2
+ d_cr1 d_cr0 d_cn4 d_cn3 d_cn2 d_cn1 d_cn0] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* SETTINGS
* Each setting bit is a flip-flop whose clock never moves, so its initial state is a
* constant and costs nothing after the operating point.
ahold_lo d_hold_lo logic_low
.model logic_low d_pulldown
again15 d_hold_lo d_hold_lo NULL NULL d_gain15 NULL bit_gain15
.model bit_gain15 d_dff ic={floor(gain/32768)-2*floor(gain/65536)}
again14 d_hold_lo d_hold_lo NULL NULL d_gain14 NULL bit_gain14
.model bit_gain14 d_dff ic={floor(gain/16384)-2*floor(gain/32768)}
again13 d_hold_lo d_hold_lo NULL NULL d_gain13 NULL bit_gain13
.model bit_gain13 d_dff ic={floor(gain/8192)-2*floor(gain/16384)}
again12 d_hold_lo d_hold_lo NULL NULL d_gain12 NULL bit_gain12
.model bit_gain12 d_dff ic={floor(gain/4096)-2*floor(gain/8192)}
again11 d_hold_lo d_hold_lo NULL NULL d_gain11 NULL bit_gain11
.model bit_gain11 d_dff ic={floor(gain/2048)-2*floor(gain/4096)}
again10 d_hold_lo d_hold_lo NULL NULL d_gain10 NULL bit_gain10
.model bit_gain10 d_dff ic={floor(gain/1024)-2*floor(gain/2048)}
again9 d_hold_lo d_hold_lo NULL NULL d_gain9 NULL bit_gain9
.model bit_gain9 d_dff ic={floor(gain/512)-2*floor(gain/1024)}
again8 d_hold_lo d_hold_lo NULL NULL d_gain8 NULL bit_gain8
.model bit_gain8 d_dff ic={floor(gain/256)-2*floor(gain/512)}
again7 d_hold_lo d_hold_lo NULL NULL d_gain7 NULL bit_gain7
.model bit_gain7 d_dff ic={floor(gain/128)-2*floor(gain/256)}
again6 d_hold_lo d_hold_lo NULL NULL d_gain6 NULL bit_gain6
.model bit_gain6 d_dff ic={floor(gain/64)-2*floor(gain/128)}
again5 d_hold_lo d_hold_lo NULL NULL d_gain5 NULL bit_gain5
.model bit_gain5 d_dff ic={floor(gain/32)-2*floor(gain/64)}
again4 d_hold_lo d_hold_lo NULL NULL d_gain4 NULL bit_gain4
.model bit_gain4 d_dff ic={floor(gain/16)-2*floor(gain/32)}
again3 d_hold_lo d_hold_lo NULL NULL d_gain3 NULL bit_gain3
.model bit_gain3 d_dff ic={floor(gain/8)-2*floor(gain/16)}
again2 d_hold_lo d_hold_lo NULL NULL d_gain2 NULL bit_gain2
.model bit_gain2 d_dff ic={floor(gain/4)-2*floor(gain/8)}
again1 d_hold_lo d_hold_lo NULL NULL d_gain1 NULL bit_gain1
.model bit_gain1 d_dff ic={floor(gain/2)-2*floor(gain/4)}
again0 d_hold_lo d_hold_lo NULL NULL d_gain0 NULL bit_gain0
.model bit_gain0 d_dff ic={floor(gain/1)-2*floor(gain/2)}
anr20 d_hold_lo d_hold_lo NULL NULL d_nr20 NULL bit_nr20
.model bit_nr20 d_dff ic={floor(nr/1048576)-2*floor(nr/2097152)}
anr19 d_hold_lo d_hold_lo NULL NULL d_nr19 NULL bit_nr19
.model bit_nr19 d_dff ic={floor(nr/524288)-2*floor(nr/1048576)}
anr18 d_hold_lo d_hold_lo NULL NULL d_nr18 NULL bit_nr18
.model bit_nr18 d_dff ic={floor(nr/262144)-2*floor(nr/524288)}
anr17 d_hold_lo d_hold_lo NULL NULL d_nr17 NULL bit_nr17
.model bit_nr17 d_dff ic={floor(nr/131072)-2*floor(nr/262144)}
anr16 d_hold_lo d_hold_lo NULL NULL d_nr16 NULL bit_nr16
.model bit_nr16 d_dff ic={floor(nr/65536)-2*floor(nr/131072)}
anr15 d_hold_lo d_hold_lo NULL NULL d_nr15 NULL bit_nr15
.model bit_nr15 d_dff ic={floor(nr/32768)-2*floor(nr/65536)}
anr14 d_hold_lo d_hold_lo NULL NULL d_nr14 NULL bit_nr14
.model bit_nr14 d_dff ic={floor(nr/16384)-2*floor(nr/32768)}
anr13 d_hold_lo d_hold_lo NULL NULL d_nr13 NULL bit_nr13
.model bit_nr13 d_dff ic={floor(nr/8192)-2*floor(nr/16384)}
anr12 d_hold_lo d_hold_lo NULL NULL d_nr12 NULL bit_nr12
.model bit_nr12 d_dff ic={floor(nr/4096)-2*floor(nr/8192)}
anr11 d_hold_lo d_hold_lo NULL NULL d_nr11 NULL bit_nr11
.model bit_nr11 d_dff ic={floor(nr/2048)-2*floor(nr/4096)}
anr10 d_hold_lo d_hold_lo NULL NULL d_nr10 NULL bit_nr10
.model bit_nr10 d_dff ic={floor(nr/1024)-2*floor(nr/2048)}
anr9 d_hold_lo d_hold_lo NULL NULL d_nr9 NULL bit_nr9
.model bit_nr9 d_dff ic={floor(nr/512)-2*floor(nr/1024)}
anr8 d_hold_lo d_hold_lo NULL NULL d_nr8 NULL bit_nr8
.model bit_nr8 d_dff ic={floor(nr/256)-2*floor(nr/512)}
anr7 d_hold_lo d_hold_lo NULL NULL d_nr7 NULL bit_nr7
.model bit_nr7 d_dff ic={floor(nr/128)-2*floor(nr/256)}
anr6 d_hold_lo d_hold_lo NULL NULL d_nr6 NULL bit_nr6
.model bit_nr6 d_dff ic={floor(nr/64)-2*floor(nr/128)}
anr5 d_hold_lo d_hold_lo NULL NULL d_nr5 NULL bit_nr5
.model bit_nr5 d_dff ic={floor(nr/32)-2*floor(nr/64)}
anr4 d_hold_lo d_hold_lo NULL NULL d_nr4 NULL bit_nr4
.model bit_nr4 d_dff ic={floor(nr/16)-2*floor(nr/32)}
anr3 d_hold_lo d_hold_lo NULL NULL d_nr3 NULL bit_nr3
.model bit_nr3 d_dff ic={floor(nr/8)-2*floor(nr/16)}
anr2 d_hold_lo d_hold_lo NULL NULL d_nr2 NULL bit_nr2
.model bit_nr2 d_dff ic={floor(nr/4)-2*floor(nr/8)}
anr1 d_hold_lo d_hold_lo NULL NULL d_nr1 NULL bit_nr1
.model bit_nr1 d_dff ic={floor(nr/2)-2*floor(nr/4)}
anr0 d_hold_lo d_hold_lo NULL NULL d_nr0 NULL bit_nr0
.model bit_nr0 d_dff ic={floor(nr/1)-2*floor(nr/2)}
aoffset20 d_hold_lo d_hold_lo NULL NULL d_offset20 NULL bit_offset20
.model bit_offset20 d_dff ic={floor(phase_offset/1048576)-2*floor(phase_offset/2097152)}
aoffset19 d_hold_lo d_hold_lo NULL NULL d_offset19 NULL bit_offset19
.model bit_offset19 d_dff ic={floor(phase_offset/524288)-2*floor(phase_offset/1048576)}
aoffset18 d_hold_lo d_hold_lo NULL NULL d_offset18 NULL bit_offset18
.model bit_offset18 d_dff ic={floor(phase_offset/262144)-2*floor(phase_offset/524288)}
aoffset17 d_hold_lo d_hold_lo NULL NULL d_offset17 NULL bit_offset17
.model bit_offset17 d_dff ic={floor(phase_offset/131072)-2*floor(phase_offset/262144)}
aoffset16 d_hold_lo d_hold_lo NULL NULL d_offset16 NULL bit_offset16
.model bit_offset16 d_dff ic={floor(phase_offset/65536)-2*floor(phase_offset/131072)}
aoffset15 d_hold_lo d_hold_lo NULL NULL d_offset15 NULL bit_offset15
.model bit_offset15 d_dff ic={floor(phase_offset/32768)-2*floor(phase_offset/65536)}
aoffset14 d_hold_lo d_hold_lo NULL NULL d_offset14 NULL bit_offset14
.model bit_offset14 d_dff ic={floor(phase_offset/16384)-2*floor(phase_offset/32768)}
aoffset13 d_hold_lo d_hold_lo NULL NULL d_offset13 NULL bit_offset13
.model bit_offset13 d_dff ic={floor(phase_offset/8192)-2*floor(phase_offset/16384)}
aoffset12 d_hold_lo d_hold_lo NULL NULL d_offset12 NULL bit_offset12
.model bit_offset12 d_dff ic={floor(phase_offset/4096)-2*floor(phase_offset/8192)}
aoffset11 d_hold_lo d_hold_lo NULL NULL d_offset11 NULL bit_offset11
.model bit_offset11 d_dff ic={floor(phase_offset/2048)-2*floor(phase_offset/4096)}
aoffset10 d_hold_lo d_hold_lo NULL NULL d_offset10 NULL bit_offset10
.model bit_offset10 d_dff ic={floor(phase_offset/1024)-2*floor(phase_offset/2048)}
aoffset9 d_hold_lo d_hold_lo NULL NULL d_offset9 NULL bit_offset9
.model bit_offset9 d_dff ic={floor(phase_offset/512)-2*floor(phase_offset/1024)}
aoffset8 d_hold_lo d_hold_lo NULL NULL d_offset8 NULL bit_offset8
.model bit_offset8 d_dff ic={floor(phase_offset/256)-2*floor(phase_offset/512)}
aoffset7 d_hold_lo d_hold_lo NULL NULL d_offset7 NULL bit_offset7
.model bit_offset7 d_dff ic={floor(phase_offset/128)-2*floor(phase_offset/256)}
aoffset6 d_hold_lo d_hold_lo NULL NULL d_offset6 NULL bit_offset6
.model bit_offset6 d_dff ic={floor(phase_offset/64)-2*floor(phase_offset/128)}
aoffset5 d_hold_lo d_hold_lo NULL NULL d_offset5 NULL bit_offset5
.model bit_offset5 d_dff ic={floor(phase_offset/32)-2*floor(phase_offset/64)}
aoffset4 d_hold_lo d_hold_lo NULL NULL d_offset4 NULL bit_offset4
.model bit_offset4 d_dff ic={floor(phase_offset/16)-2*floor(phase_offset/32)}
aoffset3 d_hold_lo d_hold_lo NULL NULL d_offset3 NULL bit_offset3
.model bit_offset3 d_dff ic={floor(phase_offset/8)-2*floor(phase_offset/16)}
aoffset2 d_hold_lo d_hold_lo NULL NULL d_offset2 NULL bit_offset2
.model bit_offset2 d_dff ic={floor(phase_offset/4)-2*floor(phase_offset/8)}
aoffset1 d_hold_lo d_hold_lo NULL NULL d_offset1 NULL bit_offset1
.model bit_offset1 d_dff ic={floor(phase_offset/2)-2*floor(phase_offset/4)}
aoffset0 d_hold_lo d_hold_lo NULL NULL d_offset0 NULL bit_offset0
.model bit_offset0 d_dff ic={floor(phase_offset/1)-2*floor(phase_offset/2)}
acoarse6 d_hold_lo d_hold_lo NULL NULL d_coarse6 NULL bit_coarse6
.model bit_coarse6 d_dff ic={floor(preset_coarse/64)-2*floor(preset_coarse/128)}
acoarse5 d_hold_lo d_hold_lo NULL NULL d_coarse5 NULL bit_coarse5
.model bit_coarse5 d_dff ic={floor(preset_coarse/32)-2*floor(preset_coarse/64)}
acoarse4 d_hold_lo d_hold_lo NULL NULL d_coarse4 NULL bit_coarse4
.model bit_coarse4 d_dff ic={floor(preset_coarse/16)-2*floor(preset_coarse/32)}
acoarse3 d_hold_lo d_hold_lo NULL NULL d_coarse3 NULL bit_coarse3
.model bit_coarse3 d_dff ic={floor(preset_coarse/8)-2*floor(preset_coarse/16)}
acoarse2 d_hold_lo d_hold_lo NULL NULL d_coarse2 NULL bit_coarse2
.model bit_coarse2 d_dff ic={floor(preset_coarse/4)-2*floor(preset_coarse/8)}
acoarse1 d_hold_lo d_hold_lo NULL NULL d_coarse1 NULL bit_coarse1
.model bit_coarse1 d_dff ic={floor(preset_coarse/2)-2*floor(preset_coarse/4)}
acoarse0 d_hold_lo d_hold_lo NULL NULL d_coarse0 NULL bit_coarse0
.model bit_coarse0 d_dff ic={floor(preset_coarse/1)-2*floor(preset_coarse/2)}
afine13 d_hold_lo d_hold_lo NULL NULL d_fine13 NULL bit_fine13
.model bit_fine13 d_dff ic={floor(preset_fine/8192)-2*floor(preset_fine/16384)}
afine12 d_hold_lo d_hold_lo NULL NULL d_fine12 NULL bit_fine12
.model bit_fine12 d_dff ic={floor(preset_fine/4096)-2*floor(preset_fine/8192)}
afine11 d_hold_lo d_hold_lo NULL NULL d_fine11 NULL bit_fine11
.model bit_fine11 d_dff ic={floor(preset_fine/2048)-2*floor(preset_fine/4096)}
afine10 d_hold_lo d_hold_lo NULL NULL d_fine10 NULL bit_fine10
.model bit_fine10 d_dff ic={floor(preset_fine/1024)-2*floor(preset_fine/2048)}
afine9 d_hold_lo d_hold_lo NULL NULL d_fine9 NULL bit_fine9
.model bit_fine9 d_dff ic={floor(preset_fine/512)-2*floor(preset_fine/1024)}
afine8 d_hold_lo d_hold_lo NULL NULL d_fine8 NULL bit_fine8
.model bit_fine8 d_dff ic={floor(preset_fine/256)-2*floor(preset_fine/512)}
afine7 d_hold_lo d_hold_lo NULL NULL d_fine7 NULL bit_fine7
.model bit_fine7 d_dff ic={floor(preset_fine/128)-2*floor(preset_fine/256)}
afine6 d_hold_lo d_hold_lo NULL NULL d_fine6 NULL bit_fine6
.model bit_fine6 d_dff ic={floor(preset_fine/64)-2*floor(preset_fine/128)}
afine5 d_hold_lo d_hold_lo NULL NULL d_fine5 NULL bit_fine5
.model bit_fine5 d_dff ic={floor(preset_fine/32)-2*floor(preset_fine/64)}
afine4 d_hold_lo d_hold_lo NULL NULL d_fine4 NULL bit_fine4
.model bit_fine4 d_dff ic={floor(preset_fine/16)-2*floor(preset_fine/32)}
afine3 d_hold_lo d_hold_lo NULL NULL d_fine3 NULL bit_fine3
.model bit_fine3 d_dff ic={floor(preset_fine/8)-2*floor(preset_fine/16)}
afine2 d_hold_lo d_hold_lo NULL NULL d_fine2 NULL bit_fine2
.model bit_fine2 d_dff ic={floor(preset_fine/4)-2*floor(preset_fine/8)}
afine1 d_hold_lo d_hold_lo NULL NULL d_fine1 NULL bit_fine1
.model bit_fine1 d_dff ic={floor(preset_fine/2)-2*floor(preset_fine/4)}
afine0 d_hold_lo d_hold_lo NULL NULL d_fine0 NULL bit_fine0
.model bit_fine0 d_dff ic={floor(preset_fine/1)-2*floor(preset_fine/2)}

* LOGIC
* The generated model lists its ports by width class, so the gain comes first. The first
* node of every vector is its most significant bit. Use one instance per ngspice run,
* because the library keeps its output state and trace file in static memory.
acore [d_gain15 d_gain14 d_gain13 d_gain12 d_gain11 d_gain10 d_gain9 d_gain8 d_gain7
+ d_gain6 d_gain5 d_gain4 d_gain3 d_gain2 d_gain1 d_gain0 d_ref_b d_rst_n d_t9 d_t8 d_t7
+ d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_cr4 d_cr3 d_cr2 d_cr1 d_cr0 d_cn4 d_cn3 d_cn2
+ d_cn1 d_cn0 d_nr20 d_nr19 d_nr18 d_nr17 d_nr16 d_nr15 d_nr14 d_nr13 d_nr12 d_nr11
+ d_nr10 d_nr9 d_nr8 d_nr7 d_nr6 d_nr5 d_nr4 d_nr3 d_nr2 d_nr1 d_nr0 d_offset20
+ d_offset19 d_offset18 d_offset17 d_offset16 d_offset15 d_offset14 d_offset13
+ d_offset12 d_offset11 d_offset10 d_offset9 d_offset8 d_offset7 d_offset6 d_offset5
+ d_offset4 d_offset3 d_offset2 d_offset1 d_offset0 d_coarse6 d_coarse5 d_coarse4
+ d_coarse3 d_coarse2 d_coarse1 d_coarse0 d_fine13 d_fine12 d_fine11 d_fine10 d_fine9
+ d_fine8 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0] [d_en d_fc6
+ d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_ff63 d_ff62 d_ff61 d_ff60 d_ff59 d_ff58 d_ff57
+ d_ff56 d_ff55 d_ff54 d_ff53 d_ff52 d_ff51 d_ff50 d_ff49 d_ff48 d_ff47 d_ff46 d_ff45
+ d_ff44 d_ff43 d_ff42 d_ff41 d_ff40 d_ff39 d_ff38 d_ff37 d_ff36 d_ff35 d_ff34 d_ff33
+ d_ff32 d_ff31 d_ff30 d_ff29 d_ff28 d_ff27 d_ff26 d_ff25 d_ff24 d_ff23 d_ff22 d_ff21
+ d_ff20 d_ff19 d_ff18 d_ff17 d_ff16 d_ff15 d_ff14 d_ff13 d_ff12 d_ff11 d_ff10 d_ff9
+ d_ff8 d_ff7 d_ff6 d_ff5 d_ff4 d_ff3 d_ff2 d_ff1 d_ff0] logic_core
.model logic_core d_cosim simulation="$ROOT/build/cosim/adpll_cosim.so" delay=20p

* OUTPUT BRIDGES
aout [d_en d_fc6 d_fc5 d_fc4 d_fc3 d_fc2 d_fc1 d_fc0 d_ff63 d_ff62 d_ff61 d_ff60 d_ff59
+ d_ff58 d_ff57 d_ff56 d_ff55 d_ff54 d_ff53 d_ff52 d_ff51 d_ff50 d_ff49 d_ff48 d_ff47
+ d_ff46 d_ff45 d_ff44 d_ff43 d_ff42 d_ff41 d_ff40 d_ff39 d_ff38 d_ff37 d_ff36 d_ff35
+ d_ff34 d_ff33 d_ff32 d_ff31 d_ff30 d_ff29 d_ff28 d_ff27 d_ff26 d_ff25 d_ff24 d_ff23
+ d_ff22 d_ff21 d_ff20 d_ff19 d_ff18 d_ff17 d_ff16 d_ff15 d_ff14 d_ff13 d_ff12 d_ff11
+ d_ff10 d_ff9 d_ff8 d_ff7 d_ff6 d_ff5 d_ff4 d_ff3 d_ff2 d_ff1 d_ff0] [EN FC6 FC5 FC4
+ FC3 FC2 FC1 FC0 FF63 FF62 FF61 FF60 FF59 FF58 FF57 FF56 FF55 FF54 FF53 FF52 FF51 FF50
+ FF49 FF48 FF47 FF46 FF45 FF44 FF43 FF42 FF41 FF40 FF39 FF38 FF37 FF36 FF35 FF34 FF33
+ FF32 FF31 FF30 FF29 FF28 FF27 FF26 FF25 FF24 FF23 FF22 FF21 FF20 FF19 FF18 FF17 FF16
+ FF15 FF14 FF13 FF12 FF11 FF10 FF9 FF8 FF7 FF6 FF5 FF4 FF3 FF2 FF1 FF0] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=15p t_fall=15p
.ends adpll_logic
