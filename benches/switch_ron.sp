* switch_ron: on-resistance of each DAC switch over its node voltage
* (design review R5). Each cell is used as written, its control pins held
* from sources at 0 or {vdd}. A dc sweep of the node voltage n from 0 to
* 1.2 V holds one terminal of each closed switch at n and the other at
* n + 1 mV; the resistance is 1 mV over the current through the 1 mV source.
* The UP pmos and the DN nmos keep their sources at VREF and VSS as in use,
* so they get a second sweep: B is forced 1 to 100 mV away from that rail
* (B near VREF for the pmos, near 0 for the nmos) and the resistance is the
* chord, offset over current. Printed: the worst (highest) value of each
* switch over its sweep, in kOhm.

vdd vdd 0 {vdd}
vref vref 0 {vref}
von on 0 {vdd}
voff off 0 0
vn n 0 0

* bp_driver, sampling gate: VIN = n, B = n + 1 mV (SMP high)
vds bs n 1m
Xs vdd 0 vref n n on off off off bs bp_driver
* bp_driver, TAP gate: VREFP = n, B = n + 1 mV (TAP high)
vdt bt n 1m
Xt vdd 0 vref n n off off off on bt bp_driver
* tap_mux, tap 31: VREFP = n, T31 = n + 1 mV (S31 high); other taps at n
vdm t31 n 1m
Xm n n n n n n n n n n n n n n n n n n n n n n n n n n n n n n t31 0 off off off off off off off off off off off off off off off off
+ off off off off off off off off off off off off off off off on n vdd tap_mux
* top_switch: VCM = n, TOP = n + 1 mV (RST high)
vdtop top n 1m
Xtop top n on vdd 0 top_switch
* bp_driver, UP pmos: VREF at {vref}, B = VREF - x (UP high)
vux vref bu dc 1m
Xu vdd 0 vref bu bu off on off off bu bp_driver
* bp_driver, DN nmos: VSS at 0, B = x (DN high)
vxd bd 0 dc 1m
Xd vdd 0 vref bd bd off off on off bd bp_driver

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
