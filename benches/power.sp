bankcapsar power: current from VDD, the reference pins and VCM over whole conversions
* The whole converter with the logic in d_cosim, as in the convert bench:
* the SAR register and decoder draw nothing here, so the figure is the
* analog part, i_analog_ua, and the specification's supply_current stays
* pending. (A deck with the logic as its Yosys-mapped sky130_fd_sc_hd
* netlist in transistors, built by make logic-hd, ran far past CI's time:
* see signoff/pending.) Every control still drives the transistor buffers
* inside the cells from VDD, so their current is in i(vdd). Five
* conversions of mid-scale at 500 kS/s after the supply ramp;
* scripts/post.py power-analog averages each pin's delivered current over
* the four whole frames from the first DONE rise to the fifth, and prints
* each part and i_analog_ua. VREF and VREFR are two 1.2 V sources, each
* through 20 Ohm: the same circuit as one source feeding both resistors,
* split so that each pin's current is read on its own.
.include $ROOT/netlists/adc_core.spice
.include $ROOT/netlists/sar_logic_cosim.spice
.include $ROOT/benches/converter_cosim.spice

Vdd vdd 0 pwl(0 0 1u {vdd})
Vref vrefs 0 pwl(0 0 1u {vref})
Rref vrefs vref 20
Vrefr vrefrs 0 pwl(0 0 1u {vref})
Rrefr vrefrs vrefr 20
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
save v(done) i(vdd) i(vref) i(vrefr) i(vcm)
tran 1n 11.4u
set wr_singlescale
set wr_vecnames
wrdata power.dat v(done) i(vdd) i(vref) i(vrefr) i(vcm)
.endc
.end
