bankcapsar comparator: decisions of 0.1 LSB after full-scale overdrive
* ============================================================================
* comparator.sp   comparator chain against overdrive recovery
* ============================================================================

.param tper=125n thalf=62.5n t0=2u
.param ds={0.1*1.2/1024*0.92} dl=0.55
.csparam vh={vdd/2}

* ---- supplies and reference ------------------------------------------------
Vvdd   vdd        0      pwl(0 0 1u {vdd})
Vrefr  vrefr_src  0      pwl(0 0 1u 1.2)
Rrefr  vrefr_src  vrefr  20

* ---- top-plate stand-ins, 1.1 pF through 3.3 kOhm --------------------------
* TOP steps 20 ns after LCLK falls: +0.55 V, -s, +s, -0.55 V, +s, -s, +s, -s
Vtopd  topd_src  0     pwl(0 0 1u {vcm})
Rtopd  topd_src  topd  3.3k
Ctopd  topd      0     1.1p
Vtop   top_src   0     pwl(0 0 1u {vcm} {t0+20n} {vcm} {t0+21n} {vcm-dl}
+ {t0+tper+20n} {vcm-dl} {t0+tper+21n} {vcm+ds}
+ {t0+2*tper+20n} {vcm+ds} {t0+2*tper+21n} {vcm-ds}
+ {t0+3*tper+20n} {vcm-ds} {t0+3*tper+21n} {vcm+dl}
+ {t0+4*tper+20n} {vcm+dl} {t0+4*tper+21n} {vcm-ds}
+ {t0+5*tper+20n} {vcm-ds} {t0+5*tper+21n} {vcm+ds}
+ {t0+6*tper+20n} {vcm+ds} {t0+6*tper+21n} {vcm-ds}
+ {t0+7*tper+20n} {vcm-ds} {t0+7*tper+21n} {vcm+ds})
Rtop  top_src  top  3.3k
Ctop  top      0    1.1p

* ---- LCLK, high in the second half of each cycle ---------------------------
Vlclk  lclk  0  pulse(0 {vdd} {t0+thalf-0.1n} 0.2n 0.2n {thalf-0.2n} {tper})

* ---- comparator ------------------------------------------------------------
Xbias  vrefr  0     vbn   bias
Xpre   topd   top   vbn   outp  outn  vdd  0  preamp
Xlat   outp   outn  lclk  q     qb    vdd  0  latch
Cq     q      0     10f
Cqb    qb     0     10f

.control
set num_threads=1
save v(lclk) v(q) v(qb) v(topd) v(top) v(outp) v(outn) vvdd#branch vrefr#branch
tran 0.05n 3.01u

let tp = 125n
let th = 62.5n
let t0 = 2u

* preamp gain between decisions 5 and 6
let vod = v(outp) - v(outn)
let vid = v(topd) - v(top)
let ta = t0 + 5*tp + th - 0.5n
let tb = t0 + 6*tp + th - 0.5n
meas tran oa find vod at=ta > /dev/null
meas tran ia find vid at=ta > /dev/null
meas tran ob find vod at=tb > /dev/null
meas tran ib find vid at=tb > /dev/null
let preamp_gain = (ob - oa)/(ib - ia)

* decisions: sign of vid, and whether the resolve time counts
compose sgn values 1 0 1 0 1 0 1 0
compose small values 0 1 1 0 1 1 1 1
let errs = 0
let tworst = 0
let k = 0
while k < 8
  let tx = t0 + k*tp + th - 5n
  meas tran c when v(lclk)=vh rise=1 td=tx > /dev/null
  if small[k]
    meas tran rq when v(q)=vh cross=1 td=c > /dev/null
    meas tran rb when v(qb)=vh cross=1 td=c > /dev/null
    let r = (rq gt rb)*rq + (rq le rb)*rb - c
    let tworst = (r gt tworst)*r + (r le tworst)*tworst
  end
  let ts = c + th - 1n
  meas tran sq find v(q) at=ts > /dev/null
  meas tran sqb find v(qb) at=ts > /dev/null
  let right = sgn[k]*((sq gt vh) and (sqb lt vh)) + (1 - sgn[k])*((sq lt vh) and (sqb gt vh))
  let errs = errs + 1 - right
  let k = k + 1
end

* supply current over the eight cycles
let te = t0 + 8*tp
meas tran ivdd avg vvdd#branch from=t0 to=te > /dev/null
meas tran iref avg vrefr#branch from=t0 to=te > /dev/null

let t_resolve_ns = tworst*1e9
let decision_errors = errs
let i_comp_ua = -(ivdd + iref)*1e6
print preamp_gain
print t_resolve_ns
print decision_errors
print i_comp_ua
.endc
.end
