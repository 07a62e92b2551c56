bankcapsar comparator: decisions of 0.1 LSB at VIN after full-scale overdrive
* ============================================================================
* comparator.sp   comparator chain against overdrive recovery
* ============================================================================

.param tper=125n thalf=62.5n t0=2u
.param tcal=1.6u tcal2=1.8u dcal=5m
.param ds={0.1*vref/1024} dl={vref/2} b0={vref/2}
.csparam vh={vdd/2}
.csparam dcal_c=5m
.csparam ds_c={0.1*vref/1024}

* ---- supplies and references -----------------------------------------------
Vvdd   vdd        0      pwl(0 0 1u {vdd})
Vrefr  vrefr_src  0      pwl(0 0 1u {vref})
Rrefr  vrefr_src  vrefr  20
Vcm    vcm_src    0      pwl(0 0 1u {vcm})
Rcm    vcm_src    vcm    1k

* ---- controls, 200 ps edges ------------------------------------------------
Vrst   rst   0  pwl(0 0 1u {vdd} 1.3u {vdd} 1.3002u 0)
Vlclk  lclk  0  pulse(0 {vdd} {t0+thalf-0.1n} 0.2n 0.2n {thalf-0.2n} {tper})

* ---- DAC stand-in: the 32 bottom plates on one node ------------------------
* VIN-referred steps 20 ns after LCLK falls: -dl, +s, -s, +dl, -s, +s, -s, +s,
* and the same-sign pairs +s held, -dl, -s, -s held, +dl, +s (V3). TOP moves
* by the attenuation times each. The calibration pulse of dcal from tcal to
* tcal2 gives the attenuation.
Vb   b_src  0  pwl(0 0 1u {b0} {tcal} {b0} {tcal+1n} {b0+dcal} {tcal2} {b0+dcal} {tcal2+1n} {b0}
+ {t0+20n} {b0} {t0+21n} {b0-dl}
+ {t0+tper+20n} {b0-dl} {t0+tper+21n} {b0+ds}
+ {t0+2*tper+20n} {b0+ds} {t0+2*tper+21n} {b0-ds}
+ {t0+3*tper+20n} {b0-ds} {t0+3*tper+21n} {b0+dl}
+ {t0+4*tper+20n} {b0+dl} {t0+4*tper+21n} {b0-ds}
+ {t0+5*tper+20n} {b0-ds} {t0+5*tper+21n} {b0+ds}
+ {t0+6*tper+20n} {b0+ds} {t0+6*tper+21n} {b0-ds}
+ {t0+7*tper+20n} {b0-ds} {t0+7*tper+21n} {b0+ds}
+ {t0+9*tper+20n} {b0+ds} {t0+9*tper+21n} {b0-dl}
+ {t0+10*tper+20n} {b0-dl} {t0+10*tper+21n} {b0-ds}
+ {t0+12*tper+20n} {b0-ds} {t0+12*tper+21n} {b0+dl}
+ {t0+13*tper+20n} {b0+dl} {t0+13*tper+21n} {b0+ds})
Rb   b_src  b   8.2k                   ; 3.9 ns on the plates and their bottom shield at ss: 0.1 LSB in 33 ns
Rbd  0      bd  8.2k                   ; the dummy's plates alike, so that reset injects alike

* ---- top plates with their arrays and switches -----------------------------
Xarr b b b b b b b b b b b b b b b b b b b b b b b b b b b b b b b b top 0 cdac_array
Xdum bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd bd topd 0 cdac_array
Xsw   top   vcm  rst  vdd  0  top_switch
Xswd  topd  vcm  rst  vdd  0  top_switch
Cw    top   0    15f
Cwd   topd  0    15f

* ---- comparator, 10-bit setting --------------------------------------------
Xbias  vrefr  0     vbn   bias
Xpre   topd   top   vbn   0     outp  outn  vdd  0  0  preamp
Xlat   outp   outn  lclk  0     q     qb    vdd   0   latch
Cq     q      0     10f
Cqb    qb     0     10f

.control
set num_threads=1
* TOP and TOPD float: at the default reltol a 0.5 V swing left 0.1 mV of
* charge error on them.
option reltol=1e-5
save v(lclk) v(q) v(qb) v(xlat.sb) v(xlat.rb) v(topd) v(top) v(outp) v(outn) v(b) vvdd#branch vrefr#branch
tran 0.05n 3.76u

let tp = 125n
let th = 62.5n
let t0 = 2u

* attenuation, TOPD - TOP over the plates' step
let vid = v(topd) - v(top)
meas tran ca find vid at=1.58u > /dev/null
meas tran cb find vid at=1.78u > /dev/null
let attenuation = (ca - cb)/dcal_c

* preamp gain between decisions 5 and 6
let vod = v(outp) - v(outn)
let ta = t0 + 5*tp + th - 0.5n
let tb = t0 + 6*tp + th - 0.5n
meas tran oa find vod at=ta > /dev/null
meas tran ia find vid at=ta > /dev/null
meas tran ob find vod at=tb > /dev/null
meas tran ib find vid at=tb > /dev/null
let preamp_gain = (ob - oa)/(ib - ia)

* decisions: sign of the input, and whether the resolve time counts (a
* 0.1 LSB decision that moves Q). Q holds through a repeated sign, so each
* decision is also judged on the set and reset pulses, sb and rb, that the
* StrongARM gives the SR latch.
compose sgn   values 1 0 1 0 1 0 1 0 0 1 1 1 0 0
compose timed values 0 1 1 0 1 1 1 1 0 0 0 0 0 0
let errs = 0
let tworst = 0
let k = 0
while k < 14
  let tx = t0 + k*tp + th - 5n
  meas tran c when v(lclk)=vh rise=1 td=tx > /dev/null
  if timed[k]
    meas tran rq when v(q)=vh cross=1 td=c > /dev/null
    meas tran rb when v(qb)=vh cross=1 td=c > /dev/null
    let r = (rq gt rb)*rq + (rq le rb)*rb - c
    let tworst = (r gt tworst)*r + (r le tworst)*tworst
  end
  let ts = c + th - 1n
  meas tran sq find v(q) at=ts > /dev/null
  meas tran sqb find v(qb) at=ts > /dev/null
  meas tran setb find v(xlat.sb) at=ts > /dev/null
  meas tran resetb find v(xlat.rb) at=ts > /dev/null
  let held = sgn[k]*((sq gt vh) and (sqb lt vh)) + (1 - sgn[k])*((sq lt vh) and (sqb gt vh))
  let pulse = sgn[k]*((setb lt vh) and (resetb gt vh)) + (1 - sgn[k])*((setb gt vh) and (resetb lt vh))
  let errs = errs + 1 - (held and pulse)
  let k = k + 1
end

* supply current over the first eight cycles
let te = t0 + 8*tp
meas tran ivdd avg vvdd#branch from=t0 to=te > /dev/null
meas tran iref avg vrefr#branch from=t0 to=te > /dev/null

let t_resolve_ns = tworst*1e9
let decision_errors = errs
let i_comp_ua = -(ivdd + iref)*1e6
let step_uv = 1e6*ds_c*attenuation
print attenuation
print step_uv
print preamp_gain
print t_resolve_ns
print decision_errors
print i_comp_ua
.endc
.end
