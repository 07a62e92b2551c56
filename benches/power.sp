bankcapsar power: supply and reference current over one whole frame
* ============================================================================
* power.sp   converter and mapped logic in transistors, one frame
* ============================================================================
.include $ROOT/netlists/adc_core.spice
.include $ROOT/build/logic/sar_logic_hd.spice

* ---- supplies and references -----------------------------------------------
* VREF and VREFR come from two 1.2 V sources so that each pin's current is
* read on its own: the same circuit as one source behind both 20 Ohm.
Vdd    vdd     0       pwl(0 0 0.3u {vdd})
Vref   vrefs   0       pwl(0 0 0.3u {vref})
Rref   vrefs   vref    20
Vrefr  vrefrs  0       pwl(0 0 0.3u {vref})
Rrefr  vrefrs  vrefr   20
Rrefn  vrefn   0       20    ; VREFN, the quiet reference ground, returns to the references' ground
Rrefrn vrefrn  0       20    ; VREFRN, the string's own return
Vcm    vcms    0       pwl(0 0 0.3u {vcm})
Rcm    vcms    vcm     1k

* ---- input, clock, reset ---------------------------------------------------
Vin    vins    0       pwl(0 0 0.3u 0.600586)
Rin    vins    vin     10k
Cin    vin     0       0.5p

* RST_N rises between a falling and a rising edge: cycle 0 at 0.425 us
Vclk   clks    0       pulse(0 {vdd} 0.3u 1n 1n 61.5n 125n)
Rclk   clks    clk     50
Vrst   rsts    0       pwl(0 0 0.375u 0 0.376u {vdd})
Rrst   rsts    rst_n   50

* ---- converter -------------------------------------------------------------
Xcore vdd 0 vref vrefr vrefn vrefrn vcm vin clk clki smp_top smp
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ dn16 dn17 dn18 dn19 dn20 dn21 dn22 dn23 dn24 dn25 dn26 dn27 dn28 dn29 dn30 dn31
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15
+ tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31
+ lclk cmp adc_core

* test mode off, FCODE 0
Xlogic vdd 0 clki rst_n 0 0 0 0 0 0 0 0 0 0 0 cmp
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out smp_top smp
+ up0 up1 up2 up3 up4 up5 up6 up7 up8 up9 up10 up11 up12 up13 up14 up15
+ up16 up17 up18 up19 up20 up21 up22 up23 up24 up25 up26 up27 up28 up29 up30 up31
+ dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dn9 dn10 dn11 dn12 dn13 dn14 dn15
+ dn16 dn17 dn18 dn19 dn20 dn21 dn22 dn23 dn24 dn25 dn26 dn27 dn28 dn29 dn30 dn31
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ tsel0 tsel1 tsel2 tsel3 tsel4 tsel5 tsel6 tsel7 tsel8 tsel9 tsel10 tsel11 tsel12 tsel13 tsel14 tsel15
+ tsel16 tsel17 tsel18 tsel19 tsel20 tsel21 tsel22 tsel23 tsel24 tsel25 tsel26 tsel27 tsel28 tsel29 tsel30 tsel31
+ lclk sar_logic_hd

* ---- run -------------------------------------------------------------------
* Keep reltol at its default and the step at 5 ns or less: a 10 ns step
* moved the code by 2 LSB, and reltol 3e-3 stopped the logic.
.options klu

.control
set num_threads=1
save v(clk) v(rst_n) v(vins) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd) i(vref) i(vrefr) i(vcm)
tran 1n 2.44u 0 5n
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(rst_n) v(vins) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd) i(vref) i(vrefr) i(vcm)
.endc
.end
