* ============================================================================
* sar_logic_cosim.spice   SAR logic and bench tester in d_cosim
* ============================================================================
.subckt sar_logic_cosim VDD VSS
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
+ [ s_dout0 s_dout1 s_dout2 s_dout3 s_dout4 s_dout5 s_dout6 s_dout7 s_dout8 s_dout9 s_done s_cmp_out
+ s_smp_top s_smp s_up0 s_up1 s_up2 s_up3 s_up4 s_up5 s_up6 s_up7 s_up8 s_up9
+ s_up10 s_up11 s_up12 s_up13 s_up14 s_up15 s_up16 s_up17 s_up18 s_up19 s_up20 s_up21
+ s_up22 s_up23 s_up24 s_up25 s_up26 s_up27 s_up28 s_up29 s_up30 s_up31 s_dn0 s_dn1
+ s_dn2 s_dn3 s_dn4 s_dn5 s_dn6 s_dn7 s_dn8 s_dn9 s_dn10 s_dn11 s_dn12 s_dn13
+ s_dn14 s_dn15 s_dn16 s_dn17 s_dn18 s_dn19 s_dn20 s_dn21 s_dn22 s_dn23 s_dn24 s_dn25
+ s_dn26 s_dn27 s_dn28 s_dn29 s_dn30 s_dn31 s_tap0 s_tap1 s_tap2 s_tap3 s_tap4 s_tap5
+ s_tap6 s_tap7 s_tap8 s_tap9 s_tap10 s_tap11 s_tap12 s_tap13 s_tap14 s_tap15 s_tap16 s_tap17
+ s_tap18 s_tap19 s_tap20 s_tap21 s_tap22 s_tap23 s_tap24 s_tap25 s_tap26 s_tap27 s_tap28 s_tap29
+ s_tap30 s_tap31 s_tsel0 s_tsel1 s_tsel2 s_tsel3 s_tsel4 s_tsel5 s_tsel6 s_tsel7 s_tsel8 s_tsel9
+ s_tsel10 s_tsel11 s_tsel12 s_tsel13 s_tsel14 s_tsel15 s_tsel16 s_tsel17 s_tsel18 s_tsel19 s_tsel20 s_tsel21
+ s_tsel22 s_tsel23 s_tsel24 s_tsel25 s_tsel26 s_tsel27 s_tsel28 s_tsel29 s_tsel30 s_tsel31 s_lclk ] logic_out
.model logic_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=200p t_fall=200p

* The logic's cells run from the converter's VDD, so each output's high
* level is VDD as it stands, ripple included (T9): the bridge gives the
* level as a share of VDD and a source between the pin and VSS scales it.
Bdout0    DOUT0    VSS  v = v(VDD, VSS) * v(s_dout0)
Bdout1    DOUT1    VSS  v = v(VDD, VSS) * v(s_dout1)
Bdout2    DOUT2    VSS  v = v(VDD, VSS) * v(s_dout2)
Bdout3    DOUT3    VSS  v = v(VDD, VSS) * v(s_dout3)
Bdout4    DOUT4    VSS  v = v(VDD, VSS) * v(s_dout4)
Bdout5    DOUT5    VSS  v = v(VDD, VSS) * v(s_dout5)
Bdout6    DOUT6    VSS  v = v(VDD, VSS) * v(s_dout6)
Bdout7    DOUT7    VSS  v = v(VDD, VSS) * v(s_dout7)
Bdout8    DOUT8    VSS  v = v(VDD, VSS) * v(s_dout8)
Bdout9    DOUT9    VSS  v = v(VDD, VSS) * v(s_dout9)
Bdone     DONE     VSS  v = v(VDD, VSS) * v(s_done)
Bcmp_out  CMP_OUT  VSS  v = v(VDD, VSS) * v(s_cmp_out)
Bsmp_top  SMP_TOP  VSS  v = v(VDD, VSS) * v(s_smp_top)
Bsmp      SMP      VSS  v = v(VDD, VSS) * v(s_smp)
Bup0      UP0      VSS  v = v(VDD, VSS) * v(s_up0)
Bup1      UP1      VSS  v = v(VDD, VSS) * v(s_up1)
Bup2      UP2      VSS  v = v(VDD, VSS) * v(s_up2)
Bup3      UP3      VSS  v = v(VDD, VSS) * v(s_up3)
Bup4      UP4      VSS  v = v(VDD, VSS) * v(s_up4)
Bup5      UP5      VSS  v = v(VDD, VSS) * v(s_up5)
Bup6      UP6      VSS  v = v(VDD, VSS) * v(s_up6)
Bup7      UP7      VSS  v = v(VDD, VSS) * v(s_up7)
Bup8      UP8      VSS  v = v(VDD, VSS) * v(s_up8)
Bup9      UP9      VSS  v = v(VDD, VSS) * v(s_up9)
Bup10     UP10     VSS  v = v(VDD, VSS) * v(s_up10)
Bup11     UP11     VSS  v = v(VDD, VSS) * v(s_up11)
Bup12     UP12     VSS  v = v(VDD, VSS) * v(s_up12)
Bup13     UP13     VSS  v = v(VDD, VSS) * v(s_up13)
Bup14     UP14     VSS  v = v(VDD, VSS) * v(s_up14)
Bup15     UP15     VSS  v = v(VDD, VSS) * v(s_up15)
Bup16     UP16     VSS  v = v(VDD, VSS) * v(s_up16)
Bup17     UP17     VSS  v = v(VDD, VSS) * v(s_up17)
Bup18     UP18     VSS  v = v(VDD, VSS) * v(s_up18)
Bup19     UP19     VSS  v = v(VDD, VSS) * v(s_up19)
Bup20     UP20     VSS  v = v(VDD, VSS) * v(s_up20)
Bup21     UP21     VSS  v = v(VDD, VSS) * v(s_up21)
Bup22     UP22     VSS  v = v(VDD, VSS) * v(s_up22)
Bup23     UP23     VSS  v = v(VDD, VSS) * v(s_up23)
Bup24     UP24     VSS  v = v(VDD, VSS) * v(s_up24)
Bup25     UP25     VSS  v = v(VDD, VSS) * v(s_up25)
Bup26     UP26     VSS  v = v(VDD, VSS) * v(s_up26)
Bup27     UP27     VSS  v = v(VDD, VSS) * v(s_up27)
Bup28     UP28     VSS  v = v(VDD, VSS) * v(s_up28)
Bup29     UP29     VSS  v = v(VDD, VSS) * v(s_up29)
Bup30     UP30     VSS  v = v(VDD, VSS) * v(s_up30)
Bup31     UP31     VSS  v = v(VDD, VSS) * v(s_up31)
Bdn0      DN0      VSS  v = v(VDD, VSS) * v(s_dn0)
Bdn1      DN1      VSS  v = v(VDD, VSS) * v(s_dn1)
Bdn2      DN2      VSS  v = v(VDD, VSS) * v(s_dn2)
Bdn3      DN3      VSS  v = v(VDD, VSS) * v(s_dn3)
Bdn4      DN4      VSS  v = v(VDD, VSS) * v(s_dn4)
Bdn5      DN5      VSS  v = v(VDD, VSS) * v(s_dn5)
Bdn6      DN6      VSS  v = v(VDD, VSS) * v(s_dn6)
Bdn7      DN7      VSS  v = v(VDD, VSS) * v(s_dn7)
Bdn8      DN8      VSS  v = v(VDD, VSS) * v(s_dn8)
Bdn9      DN9      VSS  v = v(VDD, VSS) * v(s_dn9)
Bdn10     DN10     VSS  v = v(VDD, VSS) * v(s_dn10)
Bdn11     DN11     VSS  v = v(VDD, VSS) * v(s_dn11)
Bdn12     DN12     VSS  v = v(VDD, VSS) * v(s_dn12)
Bdn13     DN13     VSS  v = v(VDD, VSS) * v(s_dn13)
Bdn14     DN14     VSS  v = v(VDD, VSS) * v(s_dn14)
Bdn15     DN15     VSS  v = v(VDD, VSS) * v(s_dn15)
Bdn16     DN16     VSS  v = v(VDD, VSS) * v(s_dn16)
Bdn17     DN17     VSS  v = v(VDD, VSS) * v(s_dn17)
Bdn18     DN18     VSS  v = v(VDD, VSS) * v(s_dn18)
Bdn19     DN19     VSS  v = v(VDD, VSS) * v(s_dn19)
Bdn20     DN20     VSS  v = v(VDD, VSS) * v(s_dn20)
Bdn21     DN21     VSS  v = v(VDD, VSS) * v(s_dn21)
Bdn22     DN22     VSS  v = v(VDD, VSS) * v(s_dn22)
Bdn23     DN23     VSS  v = v(VDD, VSS) * v(s_dn23)
Bdn24     DN24     VSS  v = v(VDD, VSS) * v(s_dn24)
Bdn25     DN25     VSS  v = v(VDD, VSS) * v(s_dn25)
Bdn26     DN26     VSS  v = v(VDD, VSS) * v(s_dn26)
Bdn27     DN27     VSS  v = v(VDD, VSS) * v(s_dn27)
Bdn28     DN28     VSS  v = v(VDD, VSS) * v(s_dn28)
Bdn29     DN29     VSS  v = v(VDD, VSS) * v(s_dn29)
Bdn30     DN30     VSS  v = v(VDD, VSS) * v(s_dn30)
Bdn31     DN31     VSS  v = v(VDD, VSS) * v(s_dn31)
Btap0     TAP0     VSS  v = v(VDD, VSS) * v(s_tap0)
Btap1     TAP1     VSS  v = v(VDD, VSS) * v(s_tap1)
Btap2     TAP2     VSS  v = v(VDD, VSS) * v(s_tap2)
Btap3     TAP3     VSS  v = v(VDD, VSS) * v(s_tap3)
Btap4     TAP4     VSS  v = v(VDD, VSS) * v(s_tap4)
Btap5     TAP5     VSS  v = v(VDD, VSS) * v(s_tap5)
Btap6     TAP6     VSS  v = v(VDD, VSS) * v(s_tap6)
Btap7     TAP7     VSS  v = v(VDD, VSS) * v(s_tap7)
Btap8     TAP8     VSS  v = v(VDD, VSS) * v(s_tap8)
Btap9     TAP9     VSS  v = v(VDD, VSS) * v(s_tap9)
Btap10    TAP10    VSS  v = v(VDD, VSS) * v(s_tap10)
Btap11    TAP11    VSS  v = v(VDD, VSS) * v(s_tap11)
Btap12    TAP12    VSS  v = v(VDD, VSS) * v(s_tap12)
Btap13    TAP13    VSS  v = v(VDD, VSS) * v(s_tap13)
Btap14    TAP14    VSS  v = v(VDD, VSS) * v(s_tap14)
Btap15    TAP15    VSS  v = v(VDD, VSS) * v(s_tap15)
Btap16    TAP16    VSS  v = v(VDD, VSS) * v(s_tap16)
Btap17    TAP17    VSS  v = v(VDD, VSS) * v(s_tap17)
Btap18    TAP18    VSS  v = v(VDD, VSS) * v(s_tap18)
Btap19    TAP19    VSS  v = v(VDD, VSS) * v(s_tap19)
Btap20    TAP20    VSS  v = v(VDD, VSS) * v(s_tap20)
Btap21    TAP21    VSS  v = v(VDD, VSS) * v(s_tap21)
Btap22    TAP22    VSS  v = v(VDD, VSS) * v(s_tap22)
Btap23    TAP23    VSS  v = v(VDD, VSS) * v(s_tap23)
Btap24    TAP24    VSS  v = v(VDD, VSS) * v(s_tap24)
Btap25    TAP25    VSS  v = v(VDD, VSS) * v(s_tap25)
Btap26    TAP26    VSS  v = v(VDD, VSS) * v(s_tap26)
Btap27    TAP27    VSS  v = v(VDD, VSS) * v(s_tap27)
Btap28    TAP28    VSS  v = v(VDD, VSS) * v(s_tap28)
Btap29    TAP29    VSS  v = v(VDD, VSS) * v(s_tap29)
Btap30    TAP30    VSS  v = v(VDD, VSS) * v(s_tap30)
Btap31    TAP31    VSS  v = v(VDD, VSS) * v(s_tap31)
Btsel0    TSEL0    VSS  v = v(VDD, VSS) * v(s_tsel0)
Btsel1    TSEL1    VSS  v = v(VDD, VSS) * v(s_tsel1)
Btsel2    TSEL2    VSS  v = v(VDD, VSS) * v(s_tsel2)
Btsel3    TSEL3    VSS  v = v(VDD, VSS) * v(s_tsel3)
Btsel4    TSEL4    VSS  v = v(VDD, VSS) * v(s_tsel4)
Btsel5    TSEL5    VSS  v = v(VDD, VSS) * v(s_tsel5)
Btsel6    TSEL6    VSS  v = v(VDD, VSS) * v(s_tsel6)
Btsel7    TSEL7    VSS  v = v(VDD, VSS) * v(s_tsel7)
Btsel8    TSEL8    VSS  v = v(VDD, VSS) * v(s_tsel8)
Btsel9    TSEL9    VSS  v = v(VDD, VSS) * v(s_tsel9)
Btsel10   TSEL10   VSS  v = v(VDD, VSS) * v(s_tsel10)
Btsel11   TSEL11   VSS  v = v(VDD, VSS) * v(s_tsel11)
Btsel12   TSEL12   VSS  v = v(VDD, VSS) * v(s_tsel12)
Btsel13   TSEL13   VSS  v = v(VDD, VSS) * v(s_tsel13)
Btsel14   TSEL14   VSS  v = v(VDD, VSS) * v(s_tsel14)
Btsel15   TSEL15   VSS  v = v(VDD, VSS) * v(s_tsel15)
Btsel16   TSEL16   VSS  v = v(VDD, VSS) * v(s_tsel16)
Btsel17   TSEL17   VSS  v = v(VDD, VSS) * v(s_tsel17)
Btsel18   TSEL18   VSS  v = v(VDD, VSS) * v(s_tsel18)
Btsel19   TSEL19   VSS  v = v(VDD, VSS) * v(s_tsel19)
Btsel20   TSEL20   VSS  v = v(VDD, VSS) * v(s_tsel20)
Btsel21   TSEL21   VSS  v = v(VDD, VSS) * v(s_tsel21)
Btsel22   TSEL22   VSS  v = v(VDD, VSS) * v(s_tsel22)
Btsel23   TSEL23   VSS  v = v(VDD, VSS) * v(s_tsel23)
Btsel24   TSEL24   VSS  v = v(VDD, VSS) * v(s_tsel24)
Btsel25   TSEL25   VSS  v = v(VDD, VSS) * v(s_tsel25)
Btsel26   TSEL26   VSS  v = v(VDD, VSS) * v(s_tsel26)
Btsel27   TSEL27   VSS  v = v(VDD, VSS) * v(s_tsel27)
Btsel28   TSEL28   VSS  v = v(VDD, VSS) * v(s_tsel28)
Btsel29   TSEL29   VSS  v = v(VDD, VSS) * v(s_tsel29)
Btsel30   TSEL30   VSS  v = v(VDD, VSS) * v(s_tsel30)
Btsel31   TSEL31   VSS  v = v(VDD, VSS) * v(s_tsel31)
Blclk     LCLK     VSS  v = v(VDD, VSS) * v(s_lclk)

* ---- tester word -----------------------------------------------------------
* One volt a bit, so the bench's VIN source weighs the bits without VDD.
Aword [ d_vset0 d_vset1 d_vset2 d_vset3 d_vset4 d_vset5 d_vset6 d_vset7 d_vset8 d_vset9 d_vset10 d_vset11
+ d_vset12 d_vset13 ]
+ [ VSET0 VSET1 VSET2 VSET3 VSET4 VSET5 VSET6 VSET7 VSET8 VSET9 VSET10 VSET11
+ VSET12 VSET13 ] word_out
.model word_out dac_bridge out_low=0 out_high=1 out_undef=0.5
+ t_rise=200p t_fall=200p
.ends sar_logic_cosim
