bankcapsar ripple: mid-scale conversions with and without 50 mVpp of 1.37 MHz on VDD
* The processor's cores beside the converter put ripple on its supply. Eight
* conversions of the mid-code input 0.600586 V: the first four on a quiet
* VDD, the last four with a 25 mV-amplitude 1.37 MHz sine added to VDD from
* 9.25 us (a quarter frame before the fifth conversion's cycle 0). Sources
* otherwise as in the convert bench. Post: scripts/post.py ripple prints
* code_shift_lsb, the largest distance of a rippled code from a quiet code.
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

Vdd vdd vdd_rip pwl(0 0 1u {vdd})
Vrip vdd_rip 0 sin(0 25m 1.37meg 9.25u)
Vref vrefs 0 pwl(0 0 1u {vref})
Rref vrefs vref 20
Rrefr vrefs vrefr 20
Vcm vcms 0 pwl(0 0 1u {vcm})
Rcm vcms vcm 1k
Vin vins 0 pwl(0 0 1u 0.600586)
Rin vins vin 10k
Cin vin 0 0.5p
Vclk clks 0 pulse(0 {vdd} 1u 1n 1n 61.5n 125n)
Rclk clks clk 50
Vrst rst_n 0 pwl(0 0 1.45u 0 1.451u {vdd})

Xadc vdd 0 vref vrefr vcm vin clk rst_n 0
+ 0 0 0 0 0 0 0 0 0 0
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

.control
set num_threads=1
save v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd)
tran 1n 17.45u
set wr_singlescale
set wr_vecnames
wrdata ripple.dat v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(vdd)
.endc
.end
