bankcapsar blocks string: tap fractions of the string, the VREFR drop and the VREFRN rise
* ============================================================================
* string.sp   string taps, VREFR drop and VREFRN rise, one seed
* ============================================================================

* ---- VREFR and VREFRN through the 20 Ohm of the reference source -----------
Vrefr   vrefr_s  0       dc {vref}
Rrefr   vrefr_s  vrefr   20
Rrefrn  vrefrn   0       20

* ---- string and the bias cell that shares VREFR ----------------------------
Xstring vrefr vrefrn t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16
+       t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 rstring
Xbias   vrefr 0 vbn bias

* ---- tap k as a fraction of the string, foot to top ------------------------
.control
set num_threads=1
set numdgt=9
op
let k = 1
while k < 32
  set n = "$&k"
  let tap_$n = (v(t$n) - v(vrefrn)) / (v(vrefr) - v(vrefrn))
  print tap_$n
  let k = k + 1
end
let vrefr_drop_mv = 1e3 * (v(vrefr_s) - v(vrefr))
print vrefr_drop_mv
let vrefrn_rise_mv = 1e3 * v(vrefrn)
print vrefrn_rise_mv
.endc
.end
