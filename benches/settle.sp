bankcapsar settle: worst DAC steps at the slow corner
* ============================================================================
* settle.sp   worst settling steps of the DAC
* ============================================================================

* ---- sources ---------------------------------------------------------------
vdd    vdd  0      pwl(0 0 1u {vdd})
vref1  r12  0      pwl(0 0 1u {vref})
rref   r12  vref   20
rrefr  r12  vrefr  20
vcm1   cm   0      pwl(0 0 1u {vcm})
rcm    cm   vcm    1k
vin1   in   0      pwl(0 0 1u 0.9 1700n 0.9 1701n 0)
rin    in   vin    10k
cin    vin  0      0.5p

* ---- controls, 200 ps edges ------------------------------------------------
* first frame, VIN 0.9 V: mid code at 1325 ns, MSB step 512 -> 768 at
* 1450 ns, tap 0 -> 31 at 1575 ns
* second frame, VIN 0 V: top switch closed and drivers open at 1700 ns,
* sampling from 1701 ns, mid code with TSEL 31 -> 0 at 1950 ns, hand-over
* 512 -> 496 at 2075 ns, tap 16 -> 0 at 2200 ns, tap 0 -> 16 at 2325 ns
vrst    rst    0  pwl(0 0 1u {vdd} 1200n {vdd} 1200.2n 0 1700n 0 1700.2n {vdd} 1825n {vdd} 1825.2n 0)
vsmp    smp    0  pwl(0 0 1u {vdd} 1262.5n {vdd} 1262.7n 0 1701n 0 1701.2n {vdd} 1887.5n {vdd} 1887.7n 0)
vsmpb   smpb   0  pwl(0 {vdd} 1u 0 1262.5n 0 1262.7n {vdd} 1701n {vdd} 1701.2n 0 1887.5n 0 1887.7n {vdd})   ; the core's shared SMPQB
vupa    upa    0  pwl(0 0 1325n 0 1325.2n {vdd} 1700n {vdd} 1700.2n 0 1950n 0 1950.2n {vdd})
vup15   up15   0  pwl(0 0 1325n 0 1325.2n {vdd} 1700n {vdd} 1700.2n 0 1950n 0 1950.2n {vdd} 2075n {vdd} 2075.2n 0)
vtap15  tap15  0  pwl(0 0 2075n 0 2075.2n {vdd})
vtap16  tap16  0  pwl(0 0 1325n 0 1325.2n {vdd} 1450n {vdd} 1450.2n 0 1950n 0 1950.2n {vdd} 2075n {vdd} 2075.2n 0)
vdn16   dn16   0  pwl(0 0 2075n 0 2075.2n {vdd})
vup16   up16   0  pwl(0 0 1450n 0 1450.2n {vdd} 1700n {vdd} 1700.2n 0)
vdnb    dnb    0  pwl(0 0 1325n 0 1325.2n {vdd} 1450n {vdd} 1450.2n 0 1950n 0 1950.2n {vdd})
vtap24  tap24  0  pwl(0 0 1450n 0 1450.2n {vdd} 1700n {vdd} 1700.2n 0)
vdnc    dnc    0  pwl(0 0 1325n 0 1325.2n {vdd} 1700n {vdd} 1700.2n 0 1950n 0 1950.2n {vdd})
vs0     s0     0  pwl(0 0 1u {vdd} 1575n {vdd} 1575.2n 0 1950n 0 1950.2n {vdd} 2075n {vdd} 2075.2n 0
+                     2200n 0 2200.2n {vdd} 2325n {vdd} 2325.2n 0)
vs16    s16    0  pwl(0 0 2075n 0 2075.2n {vdd} 2200n {vdd} 2200.2n 0 2325n 0 2325.2n {vdd})
vs31    s31    0  pwl(0 0 1575n 0 1575.2n {vdd} 1950n {vdd} 1950.2n 0)
voff    off    0  0

* ---- DAC -------------------------------------------------------------------
Xtop    top    vcm  rst  vdd  0  top_switch
ctop    top    0    15f
Xarr b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 top 0 cdac_array
Xstr vrefr 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 rstring
Xmux 0 vrefr 0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 0 s0 off off off off off off off off off off off off off off off s16 off off off off off off off off off off off off off off s31 vrefp vdd tap_mux
cvrefp  vrefp  0    30f

* drivers, first frame: units 0..15 UP, 16 TAP then UP, 17..23 DN then UP,
* 24 DN then TAP, 25..31 DN
* drivers, second frame: units 0..14 UP, 15 UP then TAP, 16 TAP then DN,
* 17..31 DN
Xd0   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b0   bp_driver
Xd1   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b1   bp_driver
Xd2   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b2   bp_driver
Xd3   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b3   bp_driver
Xd4   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b4   bp_driver
Xd5   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b5   bp_driver
Xd6   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b6   bp_driver
Xd7   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b7   bp_driver
Xd8   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b8   bp_driver
Xd9   vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b9   bp_driver
Xd10  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b10  bp_driver
Xd11  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b11  bp_driver
Xd12  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b12  bp_driver
Xd13  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b13  bp_driver
Xd14  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  upa   off   off    b14  bp_driver
Xd15  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up15  off   tap15  b15  bp_driver
Xd16  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dn16  tap16  b16  bp_driver
Xd17  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b17  bp_driver
Xd18  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b18  bp_driver
Xd19  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b19  bp_driver
Xd20  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b20  bp_driver
Xd21  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b21  bp_driver
Xd22  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b22  bp_driver
Xd23  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  up16  dnb   off    b23  bp_driver
Xd24  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnb   tap24  b24  bp_driver
Xd25  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b25  bp_driver
Xd26  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b26  bp_driver
Xd27  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b27  bp_driver
Xd28  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b28  bp_driver
Xd29  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b29  bp_driver
Xd30  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b30  bp_driver
Xd31  vdd  0  vref  0  vdd  vin  vrefp  smp  smpb  off   dnc   off    b31  bp_driver

* estimated leads from the array's edge to each driver
cb0   b0   0  2f
cb1   b1   0  2f
cb2   b2   0  2f
cb3   b3   0  2f
cb4   b4   0  2f
cb5   b5   0  2f
cb6   b6   0  2f
cb7   b7   0  2f
cb8   b8   0  2f
cb9   b9   0  2f
cb10  b10  0  2f
cb11  b11  0  2f
cb12  b12  0  2f
cb13  b13  0  2f
cb14  b14  0  2f
cb15  b15  0  2f
cb16  b16  0  2f
cb17  b17  0  2f
cb18  b18  0  2f
cb19  b19  0  2f
cb20  b20  0  2f
cb21  b21  0  2f
cb22  b22  0  2f
cb23  b23  0  2f
cb24  b24  0  2f
cb25  b25  0  2f
cb26  b26  0  2f
cb27  b27  0  2f
cb28  b28  0  2f
cb29  b29  0  2f
cb30  b30  0  2f
cb31  b31  0  2f

.control
set num_threads=1
save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9) v(b10) v(b11) v(b12) v(b13) v(b14) v(b15)
+ v(b16) v(b17) v(b18) v(b19) v(b20) v(b21) v(b22) v(b23) v(b24) v(b25) v(b26) v(b27) v(b28) v(b29) v(b30) v(b31)
+ v(top) v(vrefp) v(vref)
tran 0.1n 2450n 0 0.1n

* ---- first frame -----------------------------------------------------------
* final values: mean of the last 0.5 ns of each cycle
let e1 = (time ge 1569.5e-9) and (time le 1570e-9)
let e2 = (time ge 1694.5e-9) and (time le 1695e-9)

* MSB step, units 16 and 17
let vf16 = mean(v(b16) * e1) / mean(e1)
let vf17 = mean(v(b17) * e1) / mean(e1)
let w = (time gt 1450.1e-9) and (time lt 1570e-9)
let o16 = w and (abs(v(b16) - vf16) gt 0.117e-3)
let o17 = w and (abs(v(b17) - vf17) gt 0.117e-3)
let ts16 = vecmax(o16 * time) - 1450e-9
let ts17 = vecmax(o17 * time) - 1450e-9
let t_settle_msb_ns = 1e9 * ((ts16 gt ts17) * ts16 + (ts17 ge ts16) * ts17)

* tap-31 step, unit 24 and VREFP
let vf24 = mean(v(b24) * e2) / mean(e2)
let vfp = mean(v(vrefp) * e2) / mean(e2)
let w2 = (time gt 1575.1e-9) and (time lt 1695e-9)
let o24 = w2 and (abs(v(b24) - vf24) gt 0.117e-3)
let op = w2 and (abs(v(vrefp) - vfp) gt 0.117e-3)
let ts24 = vecmax(o24 * time) - 1575e-9
let tsp = vecmax(op * time) - 1575e-9
let t_settle_tap31_ns = 1e9 * ((ts24 gt tsp) * ts24 + (tsp ge ts24) * tsp)

* ---- second frame ----------------------------------------------------------
* TOP is judged at 0.1 LSB at VIN times the attenuation, which is TOP's
* move over the plates' mean move on the mid-code step.
let e0 = (time ge 1949.5e-9) and (time le 1950e-9)
let e3 = (time ge 2069.5e-9) and (time le 2070e-9)
let e4 = (time ge 2194.5e-9) and (time le 2195e-9)
let e6 = (time ge 2444.5e-9) and (time le 2445e-9)
let plates = (v(b0) + v(b1) + v(b2) + v(b3) + v(b4) + v(b5) + v(b6) + v(b7) + v(b8) + v(b9) + v(b10) + v(b11)
+ + v(b12) + v(b13) + v(b14) + v(b15) + v(b16) + v(b17) + v(b18) + v(b19) + v(b20) + v(b21) + v(b22) + v(b23)
+ + v(b24) + v(b25) + v(b26) + v(b27) + v(b28) + v(b29) + v(b30) + v(b31)) / 32
let top0 = mean(v(top) * e0) / mean(e0)
let top3 = mean(v(top) * e3) / mean(e3)
let top4 = mean(v(top) * e4) / mean(e4)
let atten = (top3 - top0) / (mean(plates * e3) / mean(e3) - mean(plates * e0) / mean(e0))

* mid code from floating plates, TOP
let w3 = (time gt 1950.1e-9) and (time lt 2070e-9)
let o3 = w3 and (abs(v(top) - top3) gt 0.117e-3 * atten)
let t_settle_mid_code_ns = 1e9 * (vecmax(o3 * time) - 1950e-9)

* hand-over to the string, TOP
let w4 = (time gt 2075.1e-9) and (time lt 2195e-9)
let o4 = w4 and (abs(v(top) - top4) gt 0.117e-3 * atten)
let t_settle_handover_ns = 1e9 * (vecmax(o4 * time) - 2075e-9)

* mid-string tap, unit 15 at 3.75 mV (0.1 LSB at VIN)
let vf15 = mean(v(b15) * e6) / mean(e6)
let w6 = (time gt 2325.1e-9) and (time lt 2445e-9)
let o6 = w6 and (abs(v(b15) - vf15) gt 3.75e-3)
let t_settle_tap_mid_ns = 1e9 * (vecmax(o6 * time) - 2325e-9)

print t_settle_msb_ns
print t_settle_tap31_ns
print t_settle_mid_code_ns
print t_settle_handover_ns
print t_settle_tap_mid_ns
.endc
.end
