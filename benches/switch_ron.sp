bankcapsar switch_ron: DAC switch resistance over the node voltage
* ============================================================================
* switch_ron.sp   on-resistance of each DAC switch (R5)
* ============================================================================

* ---- sources ---------------------------------------------------------------
vdd   vdd   0  {vdd}
vref  vref  0  {vref}
von   on    0  {vdd}
voff  off   0  0
vn    n     0  0

* ---- switches at n and n + 1 mV --------------------------------------------
* sampling gate
vds  bs   n  1m
Xs   vdd  0  vref  0  vdd  n  n  on  off  off  off  off  bs  bp_driver
* TAP gate
vdt  bt   n  1m
Xt   vdd  0  vref  0  vdd  n  n  off  on  off  off  on  bt  bp_driver
* tap mux, tap 31
vdm  t31  n  1m
Xm 0 vref 0 n n n n n n n n n n n n n n n n n n n n n n n n n n n n n n t31 0 off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off on n vdd tap_mux
* top switch
vdtop  top  n  1m
Xtop   top  n  on  vdd  0  top_switch

* ---- rail switches, 1 to 100 mV off their rail -----------------------------
* UP pmos, B below VREF
vux  vref  bu  dc 1m
Xu   vdd   0   vref  0  vdd  bu  bu  off  on  on  off  off  bu  bp_driver
* DN nmos, B above VREFN
vxd  bd   0  dc 1m
Xd   vdd  0  vref  0  vdd  bd  bd  off  on  off  on  off  bd  bp_driver

.control
set num_threads=1
dc vn 0 1.2 0.005
let r_sample = 1e-3/abs(i(vds))
let r_tap = 1e-3/abs(i(vdt))
let r_mux = 1e-3/abs(i(vdm))
let r_top = 1e-3/abs(i(vdtop))
let ron_sample_kohm = vecmax(r_sample)/1e3
let ron_tap_kohm = vecmax(r_tap)/1e3
let ron_mux_kohm = vecmax(r_mux)/1e3
let ron_top_kohm = vecmax(r_top)/1e3
print ron_sample_kohm
print ron_tap_kohm
print ron_mux_kohm
print ron_top_kohm
dc vux 0.001 0.1 0.001
let r_up = v(vref, bu)/abs(i(vux))
let ron_up_kohm = vecmax(r_up)/1e3
print ron_up_kohm
dc vxd 0.001 0.1 0.001
let r_dn = v(bd)/abs(i(vxd))
let ron_dn_kohm = vecmax(r_dn)/1e3
print ron_dn_kohm
.endc
.end
