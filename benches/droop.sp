bankcapsar droop: held top plate over one conversion, switch off
* ============================================================================
* droop.sp   held top-plate droop over one conversion
* ============================================================================

.param a_est=0.81
.param bp0={vtop < vcm ? vref : 0}
.param bp1={bp0 + (vtop - vcm)/a_est}
.param lsb={vref/1024}
.csparam t1=320n
.csparam t2=2320n
.csparam lsb_c={vref/1024}

* ---- supplies and references -----------------------------------------------
Vdd    vdd      0      pwl(0 0 100n {vdd})
Vrefr  vrefr_s  0      pwl(0 0 100n {vref})
Rrefr  vrefr_s  vrefr  20
Vcm    vcm_s    0      pwl(0 0 100n {vcm})
Rcm    vcm_s    vcm    1k

* ---- controls, 200 ps edges ------------------------------------------------
Vrst  rst  0  pwl(0 0 100n {vdd} 250n {vdd} 250.2n 0)
Vbp   bp   0  pwl(0 0 100n {bp0} 300n {bp0} 300.2n {bp1})

* ---- top plates with their arrays and switches -----------------------------
Xarr bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp top 0 cdac_array
Xdum 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topd 0 cdac_array
Xsw   top   vcm  rst  vdd  0  top_switch
Xswd  topd  vcm  rst  vdd  0  top_switch
Cw    top   0    15f
Cwd   topd  0    15f

* ---- comparator, the plates' other load ------------------------------------
Xbias  vrefr  0    vbn  bias
Xpre   topd   top  vbn  0    po   pon  vdd  0  0  preamp   ; NR at VSS: the 10-bit setting
Xlat   po     pon  0    0    q    qb   vdd  0  latch

.control
set num_threads=1
save v(top) v(bp)
tran 1n 2330n 0 5n

* attenuation from the bottom-plate step, droop referred to the input
meas tran vt0 find v(top) at=240e-9 > /dev/null
meas tran vt1 find v(top) at=$&t1 > /dev/null
meas tran vt2 find v(top) at=$&t2 > /dev/null
meas tran vb0 find v(bp) at=240e-9 > /dev/null
meas tran vb1 find v(bp) at=$&t1 > /dev/null
let atten = (vt1 - vt0)/(vb1 - vb0)
let top_held_v = vt1
let droop_lsb = abs(vt2 - vt1)/atten/lsb_c
print top_held_v
print droop_lsb
.endc
.end
