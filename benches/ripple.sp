bankcapsar ripple: a mid-scale conversion on a quiet VDD, then three with 50 mVpp of 1.37 MHz on it
* ============================================================================
* ripple.sp   code shift under supply ripple at mid-scale
* ============================================================================
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

* ---- start-up --------------------------------------------------------------
* the convert bench's start
.param tramp = 100n                     ; supplies and references reach their value
.param tcyc  = 125n                     ; 8 MHz
.param t0    = 375n                     ; first frame's cycle 0, the third rising edge
.param trip  = {t0 + 12*tcyc}           ; a quarter frame before the second conversion

* ---- supplies and references -----------------------------------------------
Vdd    vdd      vdd_rip  pwl(0 0 {tramp} {vdd})
Vrip   vdd_rip  0        sin(0 25m 1.37meg {trip})
Vref   vrefs    0        pwl(0 0 {tramp} {vref})
Rref   vrefs    vref     20
Rrefr  vrefs    vrefr    20
Rrefn  vrefn    0        20    ; VREFN, the quiet reference ground, returns to the references' ground
Rrefrn vrefrn   0        20    ; VREFRN, the string's own return
Vcm    vcms     0        pwl(0 0 {tramp} {vcm})
Rcm    vcms     vcm      1k

* ---- input -----------------------------------------------------------------
Vin    vins     0        pwl(0 0 {tramp} 0.600586)  ; the mid code's centre
Rin    vins     vin      10k
Cin    vin      0        0.5p

* ---- clock and reset -------------------------------------------------------
Vclk   clks     0        pulse(0 {vdd} {t0 - 2*tcyc} 1n 1n 61.5n {tcyc})
Rclk   clks     clk      50
Vrst   rst_n    0        pwl(0 0 {t0 - 50e-9} 0 {t0 - 49e-9} {vdd})

* ---- converter -------------------------------------------------------------
Xadc vdd 0 vref vrefr vrefn vrefrn vcm vin clk rst_n 0
+ 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

* Four conversions, one quiet and three rippled, as in the bounce bench; the
* tone walks 0.74 of a cycle a frame. The fourth's DONE falls at
* t0 + 3 x 2 us + 1.895 us.
.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd) v(vins)
tran 1n 8.3u
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd) v(vins)
.endc
.end
