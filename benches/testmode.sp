bankcapsar testmode: forced code {code}, VIN stepped once a frame, the comparator's flip point
* TEST_EN = 1 and FCODE = {code}: every 5-cycle test frame samples VIN,
* applies FCODE and latches one decision into CMP_OUT (architecture, section
* Logic; design review R1). VIN steps once a frame, at cycle 4.5 of the frame
* before: 2 LSB steps from -10 to -2 LSB, 0.25 LSB steps within 1.5 LSB of
* the ideal transition {code} * LSB, and 2 LSB steps from +2 to +10 LSB
* (23 frames, 14.4 us; design review R8: 2 LSB steps outside the fine
* window resolve the offset row's 8 LSB limit to 1 LSB and keep CI within
* its time). Sources as in the convert bench.
* Post: scripts/post.py testmode reads VIN at each frame's sampling and
* CMP_OUT after its update, and prints flip_v and flip_error_lsb, or no
* value where no flip lies in the window.
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

.param lsb = {vref/1024}

Vdd vdd 0 pwl(0 0 1u {vdd})
Vref vrefs 0 pwl(0 0 1u {vref})
Rref vrefs vref 20
Rrefr vrefs vrefr 20
Vcm vcms 0 pwl(0 0 1u {vcm})
Rcm vcms vcm 1k
* Frame j (0..22) has its cycle 0 at 1.5 us + j * 625 ns.
Vin vins 0 pwl(0 0 1u {(code-10)*lsb} 2.0625u {(code-10)*lsb} 2.0635u {(code-8)*lsb}
+ 2.6875u {(code-8)*lsb} 2.6885u {(code-6)*lsb} 3.3125u {(code-6)*lsb} 3.3135u {(code-4)*lsb}
+ 3.9375u {(code-4)*lsb} 3.9385u {(code-2)*lsb} 4.5625u {(code-2)*lsb} 4.5635u {(code-1.5)*lsb}
+ 5.1875u {(code-1.5)*lsb} 5.1885u {(code-1.25)*lsb} 5.8125u {(code-1.25)*lsb}
+ 5.8135u {(code-1)*lsb} 6.4375u {(code-1)*lsb} 6.4385u {(code-0.75)*lsb}
+ 7.0625u {(code-0.75)*lsb} 7.0635u {(code-0.5)*lsb} 7.6875u {(code-0.5)*lsb}
+ 7.6885u {(code-0.25)*lsb} 8.3125u {(code-0.25)*lsb} 8.3135u {(code+0)*lsb}
+ 8.9375u {(code+0)*lsb} 8.9385u {(code+0.25)*lsb} 9.5625u {(code+0.25)*lsb}
+ 9.5635u {(code+0.5)*lsb} 10.1875u {(code+0.5)*lsb} 10.1885u {(code+0.75)*lsb}
+ 10.8125u {(code+0.75)*lsb} 10.8135u {(code+1)*lsb} 11.4375u {(code+1)*lsb}
+ 11.4385u {(code+1.25)*lsb} 12.0625u {(code+1.25)*lsb} 12.0635u {(code+1.5)*lsb}
+ 12.6875u {(code+1.5)*lsb} 12.6885u {(code+2)*lsb} 13.3125u {(code+2)*lsb}
+ 13.3135u {(code+4)*lsb} 13.9375u {(code+4)*lsb} 13.9385u {(code+6)*lsb}
+ 14.5625u {(code+6)*lsb} 14.5635u {(code+8)*lsb} 15.1875u {(code+8)*lsb}
+ 15.1885u {(code+10)*lsb})
Rin vins vin 10k
Cin vin 0 0.5p
Vclk clks 0 pulse(0 {vdd} 1u 1n 1n 61.5n 125n)
Rclk clks clk 50
Vrst rst_n 0 pwl(0 0 1.45u 0 1.451u {vdd})
Vten test_en 0 pwl(0 0 1u {vdd})
* FCODE bits of {code}, bit k = floor(code / 2^k) mod 2.
Vfc0 fcode0 0 {vdd*(floor(code/1) - 2*floor(code/2))}
Vfc1 fcode1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vfc2 fcode2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vfc3 fcode3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vfc4 fcode4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
Vfc5 fcode5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
Vfc6 fcode6 0 {vdd*(floor(code/64) - 2*floor(code/128))}
Vfc7 fcode7 0 {vdd*(floor(code/128) - 2*floor(code/256))}
Vfc8 fcode8 0 {vdd*(floor(code/256) - 2*floor(code/512))}
Vfc9 fcode9 0 {vdd*(floor(code/512) - 2*floor(code/1024))}

Xadc vdd 0 vref vrefr vcm vin clk rst_n test_en
+ fcode0 fcode1 fcode2 fcode3 fcode4 fcode5 fcode6 fcode7 fcode8 fcode9
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9 done cmp_out
+ converter_cosim

.control
set num_threads=1
save v(vins) v(cmp_out) v(done) v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
tran 1n 15.95u
set wr_singlescale
set wr_vecnames
wrdata testmode.dat v(vins) v(cmp_out) v(done) v(xadc.smp) v(xadc.lclk) v(xadc.xcore.top) v(xadc.xcore.topd)
.endc
.end
