* ============================================================================
* sar_logic_cosim.spice   SAR logic and bench tester in d_cosim
* ============================================================================
.subckt sar_logic_cosim
+ CLK RST_N TEST_EN FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7 FCODE8 FCODE9 CMP DOUT0 DOUT1
+ DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DONE CMP_OUT SMP_TOP SMP UP0 UP1 UP2 UP3
+ UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19
+ UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 DN0 DN1 DN2 DN3
+ DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19
+ DN20 DN21 DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31 TAP0 TAP1 TAP2 TAP3
+ TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19
+ TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TSEL0 TSEL1 TSEL2 TSEL3
+ TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 TSEL16 TSEL17 TSEL18 TSEL19
+ TSEL20 TSEL21 TSEL22 TSEL23 TSEL24 TSEL25 TSEL26 TSEL27 TSEL28 TSEL29 TSEL30 TSEL31 LCLK
+ VSET0 VSET1 VSET2 VSET3 VSET4 VSET5 VSET6 VSET7 VSET8 VSET9 VSET10 VSET11 VSET12 VSET13

* ---- inputs ----------------------------------------------------------------
Abin [ CLK RST_N TEST_EN FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7 FCODE8
+ FCODE9 CMP ]
+ [ d_clk d_rst_n d_test_en d_fcode0 d_fcode1 d_fcode2 d_fcode3 d_fcode4 d_fcode5 d_fcode6 d_fcode7 d_fcode8
+ d_fcode9 d_cmp ] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p

* ---- logic -----------------------------------------------------------------
* The shim maps the top module's inputs, then its outputs, in declaration
* order, each vector from its most significant bit down. ngspice lowercases
* the path, so it is named through $ROOT, which signoff points at a link
* without capitals (design note "d_cosim ran no logic when its .vvp path had
* capitals").
Alogic [ d_clk d_rst_n d_test_en d_fcode9 d_fcode8 d_fcode7 d_fcode6 d_fcode5 d_fcode4 d_fcode3 d_fcode2 d_fcode1
+ d_fcode0 d_cmp ]
+ [ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_done d_cmp_out
+ d_smp_top d_smp d_up31 d_up30 d_up29 d_up28 d_up27 d_up26 d_up25 d_up24 d_up23 d_up22
+ d_up21 d_up20 d_up19 d_up18 d_up17 d_up16 d_up15 d_up14 d_up13 d_up12 d_up11 d_up10
+ d_up9 d_up8 d_up7 d_up6 d_up5 d_up4 d_up3 d_up2 d_up1 d_up0 d_dn31 d_dn30
+ d_dn29 d_dn28 d_dn27 d_dn26 d_dn25 d_dn24 d_dn23 d_dn22 d_dn21 d_dn20 d_dn19 d_dn18
+ d_dn17 d_dn16 d_dn15 d_dn14 d_dn13 d_dn12 d_dn11 d_dn10 d_dn9 d_dn8 d_dn7 d_dn6
+ d_dn5 d_dn4 d_dn3 d_dn2 d_dn1 d_dn0 d_tap31 d_tap30 d_tap29 d_tap28 d_tap27 d_tap26
+ d_tap25 d_tap24 d_tap23 d_tap22 d_tap21 d_tap20 d_tap19 d_tap18 d_tap17 d_tap16 d_tap15 d_tap14
+ d_tap13 d_tap12 d_tap11 d_tap10 d_tap9 d_tap8 d_tap7 d_tap6 d_tap5 d_tap4 d_tap3 d_tap2
+ d_tap1 d_tap0 d_tsel31 d_tsel30 d_tsel29 d_tsel28 d_tsel27 d_tsel26 d_tsel25 d_tsel24 d_tsel23 d_tsel22
+ d_tsel21 d_tsel20 d_tsel19 d_tsel18 d_tsel17 d_tsel16 d_tsel15 d_tsel14 d_tsel13 d_tsel12 d_tsel11 d_tsel10
+ d_tsel9 d_tsel8 d_tsel7 d_tsel6 d_tsel5 d_tsel4 d_tsel3 d_tsel2 d_tsel1 d_tsel0 d_lclk
+ d_vset13 d_vset12 d_vset11 d_vset10 d_vset9 d_vset8 d_vset7 d_vset6 d_vset5 d_vset4 d_vset3 d_vset2
+ d_vset1 d_vset0 ] logic_sim
.model logic_sim d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/sar_logic_timed.vvp"] delay=10p

* ---- outputs ---------------------------------------------------------------
About [ d_dout0 d_dout1 d_dout2 d_dout3 d_dout4 d_dout5 d_dout6 d_dout7 d_dout8 d_dout9 d_done d_cmp_out
+ d_smp_top d_smp d_up0 d_up1 d_up2 d_up3 d_up4 d_up5 d_up6 d_up7 d_up8 d_up9
+ d_up10 d_up11 d_up12 d_up13 d_up14 d_up15 d_up16 d_up17 d_up18 d_up19 d_up20 d_up21
+ d_up22 d_up23 d_up24 d_up25 d_up26 d_up27 d_up28 d_up29 d_up30 d_up31 d_dn0 d_dn1
+ d_dn2 d_dn3 d_dn4 d_dn5 d_dn6 d_dn7 d_dn8 d_dn9 d_dn10 d_dn11 d_dn12 d_dn13
+ d_dn14 d_dn15 d_dn16 d_dn17 d_dn18 d_dn19 d_dn20 d_dn21 d_dn22 d_dn23 d_dn24 d_dn25
+ d_dn26 d_dn27 d_dn28 d_dn29 d_dn30 d_dn31 d_tap0 d_tap1 d_tap2 d_tap3 d_tap4 d_tap5
+ d_tap6 d_tap7 d_tap8 d_tap9 d_tap10 d_tap11 d_tap12 d_tap13 d_tap14 d_tap15 d_tap16 d_tap17
+ d_tap18 d_tap19 d_tap20 d_tap21 d_tap22 d_tap23 d_tap24 d_tap25 d_tap26 d_tap27 d_tap28 d_tap29
+ d_tap30 d_tap31 d_tsel0 d_tsel1 d_tsel2 d_tsel3 d_tsel4 d_tsel5 d_tsel6 d_tsel7 d_tsel8 d_tsel9
+ d_tsel10 d_tsel11 d_tsel12 d_tsel13 d_tsel14 d_tsel15 d_tsel16 d_tsel17 d_tsel18 d_tsel19 d_tsel20 d_tsel21
+ d_tsel22 d_tsel23 d_tsel24 d_tsel25 d_tsel26 d_tsel27 d_tsel28 d_tsel29 d_tsel30 d_tsel31 d_lclk ]
+ [ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DONE CMP_OUT
+ SMP_TOP SMP UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9
+ UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20 UP21
+ UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31 DN0 DN1
+ DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13
+ DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21 DN22 DN23 DN24 DN25
+ DN26 DN27 DN28 DN29 DN30 DN31 TAP0 TAP1 TAP2 TAP3 TAP4 TAP5
+ TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17
+ TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29
+ TAP30 TAP31 TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9
+ TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 TSEL16 TSEL17 TSEL18 TSEL19 TSEL20 TSEL21
+ TSEL22 TSEL23 TSEL24 TSEL25 TSEL26 TSEL27 TSEL28 TSEL29 TSEL30 TSEL31 LCLK ] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=200p t_fall=200p

* ---- tester word -----------------------------------------------------------
* One volt a bit, so the bench's VIN source weighs the bits without VDD.
Aword [ d_vset0 d_vset1 d_vset2 d_vset3 d_vset4 d_vset5 d_vset6 d_vset7 d_vset8 d_vset9 d_vset10 d_vset11
+ d_vset12 d_vset13 ]
+ [ VSET0 VSET1 VSET2 VSET3 VSET4 VSET5 VSET6 VSET7 VSET8 VSET9 VSET10 VSET11
+ VSET12 VSET13 ] word_out
.model word_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=200p t_fall=200p
.ends sar_logic_cosim
