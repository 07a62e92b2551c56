* settle: settling of the DAC's worst steps (design review R4), run at ss,
* 1.7 V, -40 C. One cdac_array with its 32 bp_drivers, the rstring and the
* tap_mux, the top plate sampled at VCM through top_switch and then left
* floating, as one frame of the SAR would drive them (cycle times of the
* architecture, section Logic: CLK 8 MHz, 125 ns a cycle):
*   1200 ns  RST falls (top plate opens); 1262.5 ns SMP falls (bottom plates)
*   1325 ns  mid code 512: units 0..15 UP, unit 16 TAP at tap 0, 17..31 DN
*   1450 ns  (a) MSB step 512 -> 768: unit 16 TAP -> UP, 17..23 DN -> UP,
*            unit 24 DN -> TAP (tap 0)
*   1575 ns  (b) tap step 768 -> 799: the mux goes from S0 to S31, so unit
*            24 moves from tap 0 to tap 31 through tap_mux and its TAP gate
* VIN is 0.9 V (the first decision for 512 -> 768 needs VIN above 0.6 V;
* 0.9 V is also the sampling gates' weakest node). Sources as in every
* bench: VDD, VREF, VREFR and VCM ramp from 0 over 1 us; VREF and VREFR each
* through 20 Ohm from one 1.2 V source, VCM through 1 kOhm, VIN through
* 10 kOhm with 0.5 pF beside it. Wire loads as in the architecture, section
* Blocks: TOP 40 fF, VREFP 30 fF, each B 5 fF. Controls are 0/{vdd} sources
* with 200 ps edges (high ones follow the VDD ramp).
* Figures: time from the control edge until the node stays within 0.1 LSB
* (0.117 mV) of its value at the end of the cycle: the worst of B16 and B17
* for the MSB step, the worst of B24 and VREFP for the tap step (0.117 mV
* there is 32 times tighter than the 3.75 mV that 0.1 LSB asks of VREFP).
* Budgets: 35 ns (MSB), 30 ns (tap path).

* ---- sources ---------------------------------------------------------------
vdd vdd 0 pwl(0 0 1u {vdd})
vref1 r12 0 pwl(0 0 1u {vref})
rref r12 vref 20
rrefr r12 vrefr 20
vcm1 cm 0 pwl(0 0 1u {vcm})
rcm cm vcm 1k
vin1 in 0 pwl(0 0 1u 0.9)
rin in vin 10k
cin vin 0 0.5p

* ---- controls (0/{vdd}, 200 ps edges) --------------------------------------
vrst rst 0 pwl(0 0 1u {vdd} 1200n {vdd} 1200.2n 0)
vsmp smp 0 pwl(0 0 1u {vdd} 1262.5n {vdd} 1262.7n 0)
* units 0..15: UP from the mid code on
vupa upa 0 pwl(0 0 1325n 0 1325.2n {vdd})
* unit 16: TAP for the mid code, UP after the MSB step
vtap16 tap16 0 pwl(0 0 1325n 0 1325.2n {vdd} 1450n {vdd} 1450.2n 0)
vup16 up16 0 pwl(0 0 1450n 0 1450.2n {vdd})
* units 17..23: DN for the mid code, UP after the MSB step
vdnb dnb 0 pwl(0 0 1325n 0 1325.2n {vdd} 1450n {vdd} 1450.2n 0)
* unit 24: DN for the mid code, TAP after the MSB step
vtap24 tap24 0 pwl(0 0 1450n 0 1450.2n {vdd})
* units 25..31: DN from the mid code on
vdnc dnc 0 pwl(0 0 1325n 0 1325.2n {vdd})
* tap select: S0 until the tap step, then S31
vs0 s0 0 pwl(0 0 1u {vdd} 1575n {vdd} 1575.2n 0)
vs31 s31 0 pwl(0 0 1575n 0 1575.2n {vdd})
voff off 0 0

* ---- the DAC -----------------------------------------------------------------
Xtop top vcm rst vdd 0 top_switch
ctop top 0 40f
Xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 top 0 cdac_array
Xstr vrefr 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 rstring
Xmux t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 s0 off off off off off off off off off off off off off off off off off off off off off off off off off off off off off off s31 vrefp vdd tap_mux
cvrefp vrefp 0 30f
Xd0 vdd 0 vref vin vrefp smp upa off off b0 bp_driver
cb0 b0 0 5f
Xd1 vdd 0 vref vin vrefp smp upa off off b1 bp_driver
cb1 b1 0 5f
Xd2 vdd 0 vref vin vrefp smp upa off off b2 bp_driver
cb2 b2 0 5f
Xd3 vdd 0 vref vin vrefp smp upa off off b3 bp_driver
cb3 b3 0 5f
Xd4 vdd 0 vref vin vrefp smp upa off off b4 bp_driver
cb4 b4 0 5f
Xd5 vdd 0 vref vin vrefp smp upa off off b5 bp_driver
cb5 b5 0 5f
Xd6 vdd 0 vref vin vrefp smp upa off off b6 bp_driver
cb6 b6 0 5f
Xd7 vdd 0 vref vin vrefp smp upa off off b7 bp_driver
cb7 b7 0 5f
Xd8 vdd 0 vref vin vrefp smp upa off off b8 bp_driver
cb8 b8 0 5f
Xd9 vdd 0 vref vin vrefp smp upa off off b9 bp_driver
cb9 b9 0 5f
Xd10 vdd 0 vref vin vrefp smp upa off off b10 bp_driver
cb10 b10 0 5f
Xd11 vdd 0 vref vin vrefp smp upa off off b11 bp_driver
cb11 b11 0 5f
Xd12 vdd 0 vref vin vrefp smp upa off off b12 bp_driver
cb12 b12 0 5f
Xd13 vdd 0 vref vin vrefp smp upa off off b13 bp_driver
cb13 b13 0 5f
Xd14 vdd 0 vref vin vrefp smp upa off off b14 bp_driver
cb14 b14 0 5f
Xd15 vdd 0 vref vin vrefp smp upa off off b15 bp_driver
cb15 b15 0 5f
Xd16 vdd 0 vref vin vrefp smp up16 off tap16 b16 bp_driver
cb16 b16 0 5f
Xd17 vdd 0 vref vin vrefp smp up16 dnb off b17 bp_driver
cb17 b17 0 5f
Xd18 vdd 0 vref vin vrefp smp up16 dnb off b18 bp_driver
cb18 b18 0 5f
Xd19 vdd 0 vref vin vrefp smp up16 dnb off b19 bp_driver
cb19 b19 0 5f
Xd20 vdd 0 vref vin vrefp smp up16 dnb off b20 bp_driver
cb20 b20 0 5f
Xd21 vdd 0 vref vin vrefp smp up16 dnb off b21 bp_driver
cb21 b21 0 5f
Xd22 vdd 0 vref vin vrefp smp up16 dnb off b22 bp_driver
cb22 b22 0 5f
Xd23 vdd 0 vref vin vrefp smp up16 dnb off b23 bp_driver
cb23 b23 0 5f
Xd24 vdd 0 vref vin vrefp smp off dnb tap24 b24 bp_driver
cb24 b24 0 5f
Xd25 vdd 0 vref vin vrefp smp off dnc off b25 bp_driver
cb25 b25 0 5f
Xd26 vdd 0 vref vin vrefp smp off dnc off b26 bp_driver
cb26 b26 0 5f
Xd27 vdd 0 vref vin vrefp smp off dnc off b27 bp_driver
cb27 b27 0 5f
Xd28 vdd 0 vref vin vrefp smp off dnc off b28 bp_driver
cb28 b28 0 5f
Xd29 vdd 0 vref vin vrefp smp off dnc off b29 bp_driver
cb29 b29 0 5f
Xd30 vdd 0 vref vin vrefp smp off dnc off b30 bp_driver
cb30 b30 0 5f
Xd31 vdd 0 vref vin vrefp smp off dnc off b31 bp_driver
cb31 b31 0 5f

.control
set num_threads=1
save v(b16) v(b17) v(b24) v(top) v(vrefp) v(vref) v(b0) v(b31)
tran 0.1n 1700n 0 0.1n
* final value: the mean over the last 0.5 ns of the cycle (no meas, so that
* only the two figures print)
let e1 = (time ge 1569.5e-9) and (time le 1570e-9)
let e2 = (time ge 1694.5e-9) and (time le 1695e-9)
* (a) MSB step: edge at 1450 ns; worst of units 16 (TAP -> UP) and 17 (DN -> UP)
let vf16 = mean(v(b16) * e1) / mean(e1)
let vf17 = mean(v(b17) * e1) / mean(e1)
let w = (time gt 1450.1e-9) and (time lt 1570e-9)
let o16 = w and (abs(v(b16) - vf16) gt 0.117e-3)
let o17 = w and (abs(v(b17) - vf17) gt 0.117e-3)
let ts16 = vecmax(o16 * time) - 1450e-9
let ts17 = vecmax(o17 * time) - 1450e-9
let t_settle_msb_ns = 1e9 * ((ts16 gt ts17) * ts16 + (ts17 ge ts16) * ts17)
* (b) tap-31 step: edge at 1575 ns; worst of B of unit 24 and VREFP
let vf24 = mean(v(b24) * e2) / mean(e2)
let vfp = mean(v(vrefp) * e2) / mean(e2)
let w2 = (time gt 1575.1e-9) and (time lt 1695e-9)
let o24 = w2 and (abs(v(b24) - vf24) gt 0.117e-3)
let op = w2 and (abs(v(vrefp) - vfp) gt 0.117e-3)
let ts24 = vecmax(o24 * time) - 1575e-9
let tsp = vecmax(op * time) - 1575e-9
let t_settle_tap31_ns = 1e9 * ((ts24 gt tsp) * ts24 + (tsp ge ts24) * tsp)
print t_settle_msb_ns
print t_settle_tap31_ns
.endc
.end
