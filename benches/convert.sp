bankcapsar convert: one conversion of {vin}, the first after reset
* ============================================================================
* convert.sp   one conversion after a full-scale input step
* ============================================================================
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

* ---- start-up --------------------------------------------------------------
* The input sets the start. It must reach the far end through 10 kOhm onto
* the plates before cycle 0, so that the judged acquisition is a full-scale
* step (C1, R6). The references and VBN follow the ramp closely.
.param tramp = 100n                     ; supplies and references reach their value
.param tcyc  = 125n                     ; 8 MHz
.param t0    = 375n                     ; first frame's cycle 0, the third rising edge
.param vfar  = {vin < vref/2 ? vref : 0}

* ---- supplies and references -----------------------------------------------
Vdd    vdd    0      pwl(0 0 {tramp} {vdd})
Vref   vrefs  0      pwl(0 0 {tramp} {vref})
Rref   vrefs  vref   20
Rrefr  vrefs  vrefr  20
Rrefn  vrefn  0      20    ; VREFN, the quiet reference ground, returns to the references' ground
Rrefrn vrefrn 0      20    ; VREFRN, the string's own return
Vcm    vcms   0      pwl(0 0 {tramp} {vcm})
Rcm    vcms   vcm    1k

* ---- input -----------------------------------------------------------------
Vin    vins   0      pwl(0 0 {tramp} {vfar} {t0} {vfar} {t0 + 1e-9} {vin})
Rin    vins   vin    10k
Cin    vin    0      0.5p

* ---- clock and reset -------------------------------------------------------
Vclk   clks   0      pulse(0 {vdd} {t0 - 2*tcyc} 1n 1n 61.5n {tcyc})
Rclk   clks   clk    50
Vrst   rst_n  0      pwl(0 0 {t0 - 50e-9} 0 {t0 - 49e-9} {vdd})

* ---- converter -------------------------------------------------------------
Xadc vdd 0 vref vrefr vrefn vrefrn vcm vin clk rst_n 0
+ 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(vin) v(xadc.smp_top) v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
tran 1n 2.3u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(vin) v(xadc.smp_top) v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
.endc
.end
