bankcapsar testmode: forced code {code}, the input searched for the comparator's flip
* ============================================================================
* testmode.sp   test-mode flip point by a tester's input search
* ============================================================================
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

* ---- start-up --------------------------------------------------------------
* the convert bench's start
.param tramp = 100n                     ; supplies and references reach their value
.param tcyc  = 125n                     ; 8 MHz
.param t0    = 375n                     ; first test frame's cycle 0, the third rising edge
.param lsb   = {vref/1024}
* The tester's search (benches/logic/vin_search.sv): 7 test frames of 5
* cycles at code 1 (+/-8 LSB), 5 at every other code (+/-2 LSB). The last
* frame's DONE falls at t0 + frames x 625 ns + 20 ns.
.param frames = {code == 1 ? 7 : 5}
.param tstop  = {t0 + frames*5*tcyc + 50n}
.csparam tstop = {tstop}

* ---- supplies and references -----------------------------------------------
Vdd    vdd    0      pwl(0 0 {tramp} {vdd})
Vref   vrefs  0      pwl(0 0 {tramp} {vref})
Rref   vrefs  vref   20
Rrefr  vrefs  vrefr  20
Rrefn  vrefn  0      20    ; VREFN, the quiet reference ground, returns to the references' ground
Rrefrn vrefrn 0      20    ; VREFRN, the string's own return
Vcm    vcms   0      pwl(0 0 {tramp} {vcm})
Rcm    vcms   vcm    1k

* ---- input from the tester's word ------------------------------------------
* VIN = (VSET / 8 - 8) LSB, rising with the reference during the ramp.
Bvin   vins   0      v = ({lsb/8} * (v(xadc.vset0) + 2*v(xadc.vset1) + 4*v(xadc.vset2)
+ + 8*v(xadc.vset3) + 16*v(xadc.vset4) + 32*v(xadc.vset5) + 64*v(xadc.vset6)
+ + 128*v(xadc.vset7) + 256*v(xadc.vset8) + 512*v(xadc.vset9) + 1024*v(xadc.vset10)
+ + 2048*v(xadc.vset11) + 4096*v(xadc.vset12) + 8192*v(xadc.vset13)) - {8*lsb})
+ * v(vrefs) / {vref}
Rin    vins   vin    10k
Cin    vin    0      0.5p

* ---- clock, reset and test pins --------------------------------------------
Vclk   clks     0    pulse(0 {vdd} {t0 - 2*tcyc} 1n 1n 61.5n {tcyc})
Rclk   clks     clk  50
Vrst   rst_n    0    pwl(0 0 {t0 - 50e-9} 0 {t0 - 49e-9} {vdd})
Vten   test_en  0    pwl(0 0 {tramp} {vdd})

* FCODE bit k = floor(code / 2^k) mod 2
Vfc0   fcode0   0    {vdd*(floor(code/1)   - 2*floor(code/2))}
Vfc1   fcode1   0    {vdd*(floor(code/2)   - 2*floor(code/4))}
Vfc2   fcode2   0    {vdd*(floor(code/4)   - 2*floor(code/8))}
Vfc3   fcode3   0    {vdd*(floor(code/8)   - 2*floor(code/16))}
Vfc4   fcode4   0    {vdd*(floor(code/16)  - 2*floor(code/32))}
Vfc5   fcode5   0    {vdd*(floor(code/32)  - 2*floor(code/64))}
Vfc6   fcode6   0    {vdd*(floor(code/64)  - 2*floor(code/128))}
Vfc7   fcode7   0    {vdd*(floor(code/128) - 2*floor(code/256))}
Vfc8   fcode8   0    {vdd*(floor(code/256) - 2*floor(code/512))}
Vfc9   fcode9   0    {vdd*(floor(code/512) - 2*floor(code/1024))}

* ---- converter -------------------------------------------------------------
Xadc vdd 0 vref vrefr vrefn vrefrn vcm vin clk rst_n test_en
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 fcode8 fcode9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

.control
set num_threads=1
save v(vins) v(cmp_out) v(done) v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
tran 1n $&tstop
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(vins) v(cmp_out) v(done) v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
.endc
.end
