* ============================================================================
* converter_cosim.spice   analog core with the logic in d_cosim
* ============================================================================
* The deck includes adc_core and sar_logic_cosim before this file.
.subckt converter_cosim VDD VSS VREF VREFR VREFN VREFRN VCM VIN CLK RST_N TEST_EN
+ FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7 FCODE8 FCODE9 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DONE CMP_OUT

* ---- analog core -----------------------------------------------------------
Xcore VDD VSS VREF VREFR VREFN VREFRN VCM VIN CLK clki smp_top smp
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 dn19 dn20 dn21 dn22 dn23 dn24 dn25 dn26 dn27 dn28 dn29 dn30 dn31
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31
+ lclk cmp adc_core

* ---- logic and bench tester ------------------------------------------------
* The tester's word VSET stays inside: the testmode bench reads it as
* xadc.vset0 to xadc.vset13, and the other benches leave it unused.
Xlogic VDD VSS clki RST_N TEST_EN FCODE0 FCODE1 FCODE2 FCODE3 FCODE4 FCODE5 FCODE6 FCODE7 FCODE8 FCODE9 cmp
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9 DONE CMP_OUT smp_top smp
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15 up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15 dn16 dn17 dn18 dn19 dn20 dn21 dn22 dn23 dn24 dn25 dn26 dn27 dn28 dn29 dn30 dn31
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15 tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31
+ lclk
+ vset0 vset1 vset2 vset3 vset4 vset5 vset6 vset7 vset8 vset9 vset10 vset11 vset12 vset13
+ sar_logic_cosim
.ends converter_cosim
