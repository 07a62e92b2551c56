bankcapsar convert: one conversion of {vin} after a conversion of the far end of the range
* The converter first converts an input at the far end of the range (VREF
* for {vin} below mid-scale, 0 V above), then VIN steps to {vin} at cycle
* 15.5 of that frame, before the next frame's cycle 0, and the second DOUT
* is judged: the sampling path must acquire a full-scale change in its
* cycles 0 to 3.5 (the issue "Cases from a second review of the plan",
* case 1). Sources as the architecture's section Benches sets them: supplies
* and references ramp from 0 over 1 us; VIN through 10 kOhm with 0.5 pF;
* VREF and VREFR each through 20 Ohm from one 1.2 V source; VCM through
* 1 kOhm; CLK from 50 Ohm with 1 ns edges; RST_N low through the ramp.
* Post: scripts/post.py convert reads convert.dat and prints code and
* abs_error_lsb of the second conversion, and first_code and first_error_lsb
* of the first, the conversion right after reset (design review R6).
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

.param vfar = {vin < vref/2 ? vref : 0}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vref vrefs 0 pwl(0 0 1u {vref})
Rref vrefs vref 20
Rrefr vrefs vrefr 20
Vcm vcms 0 pwl(0 0 1u {vcm})
Rcm vcms vcm 1k
* Frame 1 runs from 1.5 us (cycle 0) to 3.5 us; the step lands at 3.4375 us.
Vin vins 0 pwl(0 0 1u {vfar} 3.4375u {vfar} 3.4385u {vin})
Rin vins vin 10k
Cin vin 0 0.5p
* 8 MHz: rising edges at 1 us + n * 125 ns.
Vclk clks 0 pulse(0 {vdd} 1u 1n 1n 61.5n 125n)
Rclk clks clk 50
* Reset released between edges, so frame 1 starts at the edge of 1.5 us.
Vrst rst_n 0 pwl(0 0 1.45u 0 1.451u {vdd})

Xadc vdd 0 vref vrefr vcm vin clk rst_n 0
+ 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vin) v(xadc.xcore.top) v(xadc.xcore.topd)
tran 1n 5.45u
set wr_singlescale
set wr_vecnames
wrdata convert.dat v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vin) v(xadc.xcore.top) v(xadc.xcore.topd)
.endc
.end
