bankcapsar comp_offset: comparator input-referred offset by bisection
* ============================================================================
* comp_offset.sp   comparator offset at its input, one seed
* ============================================================================

* Supplies up in 40 ns, the top switches open at 120 ns, the plates step
* 50 ns later and LCLK rises 42.5 ns after the step, as in a cycle.
.param tramp=40n tsw=120n tstep=170n tlclk=212.5n
.csparam tvid=212n tread=230n
.param vbp0=0.6
.csparam vh={vdd/2}

* ---- supplies and references -----------------------------------------------
Vdd    vdd      0      pwl(0 0 {tramp} {vdd})
Vrefr  vrefr_s  0      pwl(0 0 {tramp} {vref})
Rrefr  vrefr_s  vrefr  20
Vcm    vcm_s    0      pwl(0 0 {tramp} {vcm})
Rcm    vcm_s    vcm    1k

* ---- controls, 200 ps edges ------------------------------------------------
Vrst   rst   0  pwl(0 0 {tramp} {vdd} {tsw} {vdd} {tsw+0.2n} 0)
Vlclk  lclk  0  pwl(0 0 {tlclk-0.1n} 0 {tlclk+0.1n} {vdd})
* the plates' step: a unit step scaled by Ebp's gain, which each trial alters
* (an alter needs no reset, which would expand the netlist again)
Vbp0   bp0   0  dc {vbp0}
Vstp   stp   0  pwl(0 0 {tstep} 0 {tstep+0.2n} 1)
Ebp    bp    bp0  stp  0  0

* ---- top plates with their arrays and switches -----------------------------
Xarr bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp bp top 0 cdac_array
Xdum 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 topd 0 cdac_array
Xsw   top   vcm  rst  vdd  0  top_switch
Xswd  topd  vcm  rst  vdd  0  top_switch
Cw    top   0    15f
Cwd   topd  0    15f

* ---- comparator ------------------------------------------------------------
Xbias  vrefr  0    vbn   bias
Xpre   topd   top  vbn   0   po    pon  vdd  0  0  preamp
Xlat   po     pon  lclk  0     q     qb   vdd  0  latch
Cq     q      0    10f
Cqb    qb     0    10f

.control
set num_threads=1
save v(top) v(topd) v(q)

* bisection on the bottom-plate step, +/-31 mV, about 24 mV at the comparator
* The first two steps (0 and about 16 mV) also give the attenuation, the
* move of TOP - TOPD over the plates' move, with this seed's loads.
let lo = 0.025/0.8
let hi = -0.025/0.8
let vid0 = 0
let atten = 0
let vlo = 0
let vhi = 0
let have_lo = 0
let have_hi = 0
let k = 0
while k < 13
  let dv = (lo + hi)/2
  alter @ebp[gain] = $&dv
  tran 0.1n 232n 0 0.5n
  let vd = v(topd) - v(top)
  meas tran vid find vd at=$&tvid > /dev/null
  meas tran qv find v(q) at=$&tread > /dev/null
  if k eq 0
    let vid0 = vid
  end
  if k eq 1
    let atten = (vid0 - vid)/dv
  end
  if qv > vh
    let hi = dv
    let vhi = vid
    let have_hi = 1
  else
    let lo = dv
    let vlo = vid
    let have_lo = 1
  end
  let k = k + 1
end

* no figure unless both sides of the flip were seen
if have_lo and have_hi
  let vos_mv = 1e3*(vlo + vhi)/2
  let vos_vin_mv = vos_mv/atten
  let attenuation = atten
  print attenuation
  print vos_mv
  print vos_vin_mv
else
  echo "comp_offset: no flip inside +/-31 mV on the plates"
end
.endc
.end
