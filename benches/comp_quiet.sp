bankcapsar comp_quiet: quiet setting, two-cycle decisions of 0.1 LSB12 at VIN after full-scale overdrive
* ============================================================================
* comp_quiet.sp   comparator quiet setting against overdrive recovery
* ============================================================================

.param tper=250n tlclk=187.5n t0=2.6u
.param tnr=1.1u tcal=1.5u tcal2=1.7u dcal=5m
.param tsp=1.9u tsm=2.2u
.param ds={0.1*vref/4096} dl={vref/2} b0={vref/2}
.csparam vh={vdd/2}
.csparam dcal_c=5m
.csparam ds_c={0.1*vref/4096}

* ---- supplies and references -----------------------------------------------
Vvdd   vdd        0      pwl(0 0 1u {vdd})
Vrefr  vrefr_src  0      pwl(0 0 1u {vref})
Rrefr  vrefr_src  vrefr  20
Vcm    vcm_src    0      pwl(0 0 1u {vcm})
Rcm    vcm_src    vcm    1k

* ---- controls, 200 ps edges ------------------------------------------------
* NR rises at tnr; LCLK is high in the second half of each decision's second
* cycle.
Vrst   rst   0  pwl(0 0 1u {vdd} 1.3u {vdd} 1.3002u 0)
Vnr    nr    0  pwl(0 0 {tnr} 0 {tnr+0.2n} {vdd})
Vlclk  lclk  0  pulse(0 {vdd} {t0+tlclk-0.1n} 0.2n 0.2n {tper-tlclk-0.2n} {tper})

* ---- DAC stand-in: the 32 bottom plates on one node ------------------------
* Calibration pulse of dcal, then +s and -s held for the settled outputs,
* then VIN-referred steps 20 ns after each decision's first clock edge:
* -dl, +s, -s, +dl, -s, +s, -s, +s, and the same-sign pairs +s held, -dl,
* -s, -s held, +dl, +s (V3).
Vb   b_src  0  pwl(0 0 1u {b0} {tcal} {b0} {tcal+1n} {b0+dcal} {tcal2} {b0+dcal} {tcal2+1n} {b0}
+ {tsp} {b0} {tsp+1n} {b0+ds} {tsm} {b0+ds} {tsm+1n} {b0-ds}
+ {t0+20n} {b0-ds} {t0+21n} {b0-dl}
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

* ---- comparator, quiet setting ---------------------------------------------
Xbias  vrefr  0     vbn   bias
Xpre   topd   top   vbn   nr    outp  outn  vdd  0  0  preamp
Xlat   outp   outn  lclk  nr    q     qb    vdd   0   latch
Cq     q      0     10f
Cqb    qb     0     10f

.control
set num_threads=1
* TOP and TOPD float: at the default reltol a 0.5 V swing left 0.1 mV of
* charge error on them.
option reltol=1e-5
save v(lclk) v(q) v(qb) v(xlat.sb) v(xlat.rb) v(topd) v(top) v(outp) v(outn) vvdd#branch vrefr#branch
tran 0.1n 6.1u 0 0.5n

let tp = 250n
let tl = 187.5n
let t0 = 2.6u
let vid = v(topd) - v(top)
let vod = v(outp) - v(outn)

* current of each setting, LCLK low
meas tran ivdd0 avg vvdd#branch from=1.0u to=1.09u > /dev/null
meas tran iref0 avg vrefr#branch from=1.0u to=1.09u > /dev/null
meas tran ivdd1 avg vvdd#branch from=1.4u to=1.49u > /dev/null
meas tran iref1 avg vrefr#branch from=1.4u to=1.49u > /dev/null
let i_comp_ua = -(ivdd0 + iref0)*1e6
let i_comp_quiet_ua = -(ivdd1 + iref1)*1e6
let i_quiet_extra_ua = i_comp_quiet_ua - i_comp_ua

* attenuation, TOPD - TOP over the plates' step
meas tran ca find vid at=1.49u > /dev/null
meas tran cb find vid at=1.69u > /dev/null
let attenuation = (ca - cb)/dcal_c

* settled outputs at +s and -s, and the gain between them
meas tran op find vod at=2.19u > /dev/null
meas tran ip find vid at=2.19u > /dev/null
meas tran om find vod at=2.59u > /dev/null
meas tran im find vid at=2.59u > /dev/null
let preamp_gain = (op - om)/(ip - im)

* recovery after each full-scale decision, in units of the 0.1 LSB12
* tolerance at VIN: the error 0.5 ns before LCLK rises, and the time from the
* plates' step after which the output stays within the band (V2). The search
* ends 0.5 ns before LCLK falls, since the latch's reset then kicks the
* output by up to 2 tolerances at ss. An output outside the band there
* counts the window's whole 229.5 ns.
let tol = preamp_gain*attenuation*ds_c
let ep = abs(vod - op)/tol
let em = abs(vod - om)/tol

let ta = t0 + tp + 20n
let tb = t0 + tp + tl - 0.5n
let tc = t0 + 2*tp - 0.5n
meas tran e1 find ep at=tb > /dev/null
meas tran w1 find ep at=tc > /dev/null
if w1 gt 1
  let r1 = tc - ta
else
  meas tran r1 when ep=1 cross=last from=$&ta to=$&tc > /dev/null
  let r1 = r1 - ta
end

let ta = t0 + 4*tp + 20n
let tb = t0 + 4*tp + tl - 0.5n
let tc = t0 + 5*tp - 0.5n
meas tran e4 find em at=tb > /dev/null
meas tran w4 find em at=tc > /dev/null
if w4 gt 1
  let r4 = tc - ta
else
  meas tran r4 when em=1 cross=last from=$&ta to=$&tc > /dev/null
  let r4 = r4 - ta
end

let t_recover_ns = 1e9*((r1 gt r4)*r1 + (r1 le r4)*r4)
let error_at_lclk_tol = (e1 gt e4)*e1 + (e1 le e4)*e4

* decisions: sign of the input, and whether the resolve time counts (a
* 0.1 LSB12 decision that moves Q). Q holds through a repeated sign, so each
* decision is also judged on the set and reset pulses, sb and rb, that the
* StrongARM gives the SR latch.
compose sgn   values 1 0 1 0 1 0 1 0 0 1 1 1 0 0
compose timed values 0 1 1 0 1 1 1 1 0 0 0 0 0 0
let errs = 0
let tworst = 0
let k = 0
while k < 14
  let tx = t0 + k*tp + tl - 5n
  meas tran c when v(lclk)=vh rise=1 td=tx > /dev/null
  if timed[k]
    meas tran rq when v(q)=vh cross=1 td=c > /dev/null
    meas tran rb when v(qb)=vh cross=1 td=c > /dev/null
    let r = (rq gt rb)*rq + (rq le rb)*rb - c
    let tworst = (r gt tworst)*r + (r le tworst)*tworst
  end
  let ts = c + tp - tl - 1n
  meas tran sq find v(q) at=ts > /dev/null
  meas tran sqb find v(qb) at=ts > /dev/null
  meas tran setb find v(xlat.sb) at=ts > /dev/null
  meas tran resetb find v(xlat.rb) at=ts > /dev/null
  let held = sgn[k]*((sq gt vh) and (sqb lt vh)) + (1 - sgn[k])*((sq lt vh) and (sqb gt vh))
  let pulse = sgn[k]*((setb lt vh) and (resetb gt vh)) + (1 - sgn[k])*((setb gt vh) and (resetb lt vh))
  let errs = errs + 1 - (held and pulse)
  let k = k + 1
end

let t_resolve_ns = tworst*1e9
let decision_errors = errs
let step_uv = 1e6*ds_c*attenuation
print attenuation
print step_uv
print preamp_gain
print t_recover_ns
print error_at_lclk_tol
print t_resolve_ns
print decision_errors
print i_comp_ua
print i_comp_quiet_ua
print i_quiet_extra_ua
.endc
.end
