Known loads for the power reader: 100, 10, 30 and 2 uA from its four pins
* ============================================================================
* resistor_load.sp   known pin currents for benches/post.py power
* ============================================================================

* ---- pins and their loads --------------------------------------------------
Vdd    vdd    0  1.8
Rvdd   vdd    0  18k      ; 100 uA
Vref   vref   0  1.2
Rvref  vref   0  120k     ; 10 uA
Vrefr  vrefr  0  1.2
Rvrefr vrefr  0  40k      ; 30 uA
Vcm    vcm    0  0.9
Rvcm   vcm    0  450k     ; 2 uA

* ---- frame marks as the power bench writes them ----------------------------
Vclk   clk    0  pulse(0 1.8 0.3u 1n 1n 61.5n 125n)
Vrst   rst_n  0  pwl(0 0 0.375u 0 0.376u 1.8)
Vin    vins   0  0.600586
Vdone  done   0  pwl(0 0 2.25u 0 2.251u 1.8 2.375u 1.8 2.376u 0)

* code 512
Vd9    dout9  0  1.8
Vd8    dout8  0  0
Vd7    dout7  0  0
Vd6    dout6  0  0
Vd5    dout5  0  0
Vd4    dout4  0  0
Vd3    dout3  0  0
Vd2    dout2  0  0
Vd1    dout1  0  0
Vd0    dout0  0  0

.control
set num_threads=1
tran 1n 2.44u
set wr_singlescale
set wr_vecnames
wrdata power.dat v(clk) v(rst_n) v(vins) v(done) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) i(vdd) i(vref) i(vrefr) i(vcm)
.endc
.end
