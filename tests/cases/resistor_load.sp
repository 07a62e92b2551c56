Known load for the delivered-current measurement: 1.8 V across 18 kOhm delivers 100 uA
* A pulse on the DONE-like node marks the frames that scripts/post.py averages over.
Vvdd vdd 0 1.8
Rload vdd 0 18k
Vdone done 0 pulse(0 1.8 1u 1n 1n 100n 2u)
.control
set num_threads=1
tran 10n 12u
set wr_singlescale
set wr_vecnames
wrdata resistor_load.dat v(done) i(vvdd)
.endc
.end
