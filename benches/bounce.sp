bankcapsar bounce: conversions of {vin} with VSS moving 50 mVpp at {fbounce} against the references' ground
* ============================================================================
* bounce.sp   disturbance at the decisions under ground bounce
* ============================================================================
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

* ---- start-up --------------------------------------------------------------
* the ripple bench's start
.param tramp   = 100n                   ; supplies and references reach their value
.param tcyc    = 125n                   ; 8 MHz
.param t0      = 375n                   ; first frame's cycle 0, the third rising edge
.param tbounce = {t0 + 15*tcyc}         ; last cycle of the quiet frame

* ---- ground bounce ---------------------------------------------------------
* Node 0 is the IP's VSS and substrate. The references, their returns VREFN
* and VREFRN, the input and their loads hang from gref, which stands still
* while VSS moves.
Vbounce  gref   0      sin(0 25m {fbounce} {tbounce})

* ---- supplies --------------------------------------------------------------
Vdd      vdd    0      pwl(0 0 {tramp} {vdd})

* ---- references, on the references' ground ---------------------------------
Vref     vrefs  gref   pwl(0 0 {tramp} {vref})
Rref     vrefs  vref   20
Rrefr    vrefs  vrefr  20
Rrefn    vrefn  gref   20    ; VREFN, the quiet reference ground, returns to the references' ground
Rrefrn   vrefrn gref   20    ; VREFRN, the string's own return
Vcm      vcms   gref   pwl(0 0 {tramp} {vcm})
Rcm      vcms   vcm    1k

* ---- input, on the references' ground --------------------------------------
Vin      vins   gref   pwl(0 0 {tramp} {vin})
Rin      vins   vin    10k
Cin      vin    gref   0.5p

* ---- step marks ------------------------------------------------------------
* Breakpoints 0.24 and 0.14 ns before the logic's control edges (cycle +
* 20.74 ns, and SMP's at cycle 3.5 + 20.74 ns) keep the step that meets an
* edge short: under the 97 MHz tone a longer one was rejected after Icarus
* had run to the edge, and the shim's time-reversal error voided the run.
Vmark      mark      0  pulse(0 1 {t0 - 2*tcyc + 20.5n} 0.1n 0.1n 1n {tcyc})
Rmark      mark      0  1k
Vmark_smp  mark_smp  0  pulse(0 1 {t0 + 3.5*tcyc + 20.5n} 0.1n 0.1n 1n {16*tcyc})
Rmark_smp  mark_smp  0  1k

* ---- clock and reset, on VSS -----------------------------------------------
Vclk     clks   0      pulse(0 {vdd} {t0 - 2*tcyc} 1n 1n 61.5n {tcyc})
Rclk     clks   clk    50
Vrst     rst_n  0      pwl(0 0 {t0 - 50e-9} 0 {t0 - 49e-9} {vdd})

* ---- converter -------------------------------------------------------------
Xadc vdd 0 vref vrefr vrefn vrefrn vcm vin clk rst_n 0
+ 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

* Four conversions: the fourth's DONE falls at t0 + 3 x 2 us + 1.895 us.
.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
tran 1n 8.3u   ; 0.5 ns: disturbance_lsb 0.7 % higher in 1.3 times the time (ss, 97 MHz)
set wr_singlescale
set wr_vecnames
wrdata bounce.dat v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9)
+ v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
.endc
.end
