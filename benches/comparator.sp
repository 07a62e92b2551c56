* comparator: bias, preamp and latch as they sit in the converter
*
* What it does: VDD and the 1.2 V reference ramp from 0 over 1 us; the bias cell
* takes VREFR through 20 Ohm. The preamp's inputs are two top-plate stand-ins at
* {vcm}, each 1.1 pF (the array) fed through 3.3 kOhm: with the preamp's gate
* load a 0.55 V step settles to 0.1 LSB-equivalent in about 36 ns, near the DAC's
* 35 ns share of the half cycle. The first 0.1 LSB decision after a large one
* still carries about 23 uV of its remnant (tt), so it sees about 0.08 LSB.
* As in the converter, INP is the dummy plate TOPD (held at {vcm}) and INN is
* the sampling plate TOP, which alone moves: vid = INP - INN. LCLK is an 8 MHz
* pulse with 200 ps edges (the dac_bridge's), high in the second half of each
* 125 ns cycle; TOP moves 20 ns after LCLK falls (the logic's share).
* Eight decisions from t0 = 2 us, signs alternating so that Q and QB cross each
* time: +0.55 V, -s, +s, -0.55 V, +s, -s, +s, -s, where s = 0.1 LSB x 0.92
* (0.1078 mV): the large ones are a first decision's worst overdrive, after which
* the preamp must recover in time for a 0.1 LSB decision. The input step comes
* 42.5 ns before LCLK rises: the logic's 20 ns taken out of the half cycle.
*
* Figures:
*   preamp_gain     differential gain, (OUTP-OUTN)/(INP-INN) between decisions 5
*                   (-s) and 6 (+s), 0.5 ns before LCLK rises (a transient step)
*   t_resolve_ns    LCLK crossing vdd/2 to the later of Q and QB crossing vdd/2,
*                   worst of the six 0.1 LSB decisions (both signs)
*   decision_errors decisions where Q is not high for vid > 0 (low for vid < 0)
*                   or QB is not its complement, 1 ns before LCLK falls
*   i_comp_ua       current delivered by VDD and the VREFR source, averaged over
*                   the eight whole cycles
*
* Loads: Q and QB each carry 10 fF of wire (the adc_bridge input has none).

.param tper=125n thalf=62.5n t0=2u
.param ds={0.1*1.2/1024*0.92} dl=0.55
.csparam vh={vdd/2}

* supplies and reference: ramped from 0 over 1 us
Vvdd vdd 0 pwl(0 0 1u {vdd})
Vrefr vrefr_src 0 pwl(0 0 1u 1.2)
Rrefr vrefr_src vrefr 20

* top-plate stand-ins: TOPD stays at vcm, TOP carries the decisions' inputs
Vtopd topd_src 0 pwl(0 0 1u {vcm})
Rtopd topd_src topd 3.3k
Ctopd topd 0 1.1p
Vtop top_src 0 pwl(0 0 1u {vcm} {t0+20n} {vcm} {t0+21n} {vcm-dl}
+ {t0+tper+20n} {vcm-dl} {t0+tper+21n} {vcm+ds}
+ {t0+2*tper+20n} {vcm+ds} {t0+2*tper+21n} {vcm-ds}
+ {t0+3*tper+20n} {vcm-ds} {t0+3*tper+21n} {vcm+dl}
+ {t0+4*tper+20n} {vcm+dl} {t0+4*tper+21n} {vcm-ds}
+ {t0+5*tper+20n} {vcm-ds} {t0+5*tper+21n} {vcm+ds}
+ {t0+6*tper+20n} {vcm+ds} {t0+6*tper+21n} {vcm-ds}
+ {t0+7*tper+20n} {vcm-ds} {t0+7*tper+21n} {vcm+ds})
Rtop top_src top 3.3k
Ctop top 0 1.1p

* LCLK: low for the first half of each cycle, 200 ps edges, mid-edges at
* t0 + k*tper + thalf (rise) and t0 + (k+1)*tper (fall)
Vlclk lclk 0 pulse(0 {vdd} {t0+thalf-0.1n} 0.2n 0.2n {thalf-0.2n} {tper})

Xbias vrefr 0 vbn bias
Xpre topd top vbn outp outn vdd 0 preamp
Xlat outp outn lclk q qb vdd 0 latch
Cq q 0 10f
Cqb qb 0 10f

.control
set num_threads=1
save v(lclk) v(q) v(qb) v(topd) v(top) v(outp) v(outn) vvdd#branch vrefr#branch
tran 0.05n 3.01u

let tp = 125n
let th = 62.5n
let t0 = 2u

* preamp gain: decisions 5 (-s) and 6 (+s), 0.5 ns before LCLK rises
let vod = v(outp) - v(outn)
let vid = v(topd) - v(top)
let ta = t0 + 5*tp + th - 0.5n
let tb = t0 + 6*tp + th - 0.5n
meas tran oa find vod at=ta > /dev/null
meas tran ia find vid at=ta > /dev/null
meas tran ob find vod at=tb > /dev/null
meas tran ib find vid at=tb > /dev/null
let preamp_gain = (ob - oa)/(ib - ia)

* each decision k: c = LCLK crossing vdd/2, then the first crossings of Q and QB,
* and Q, QB sampled 1 ns before LCLK falls; e = 1 where vid > 0
let errs = 0
let tworst = 0

let tx = t0 + 0*tp + th - 5n
meas tran c0 when v(lclk)=vh rise=1 td=tx > /dev/null
let ts = c0 + th - 1n
meas tran s0 find v(q) at=ts > /dev/null
meas tran sb0 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s0 gt vh) and (sb0 lt vh))

let tx = t0 + 1*tp + th - 5n
meas tran c1 when v(lclk)=vh rise=1 td=tx > /dev/null
meas tran q1 when v(q)=vh cross=1 td=c1 > /dev/null
meas tran b1 when v(qb)=vh cross=1 td=c1 > /dev/null
let r1 = (q1 gt b1)*q1 + (q1 le b1)*b1 - c1
let tworst = (r1 gt tworst)*r1 + (r1 le tworst)*tworst
let ts = c1 + th - 1n
meas tran s1 find v(q) at=ts > /dev/null
meas tran sb1 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s1 lt vh) and (sb1 gt vh))

let tx = t0 + 2*tp + th - 5n
meas tran c2 when v(lclk)=vh rise=1 td=tx > /dev/null
meas tran q2 when v(q)=vh cross=1 td=c2 > /dev/null
meas tran b2 when v(qb)=vh cross=1 td=c2 > /dev/null
let r2 = (q2 gt b2)*q2 + (q2 le b2)*b2 - c2
let tworst = (r2 gt tworst)*r2 + (r2 le tworst)*tworst
let ts = c2 + th - 1n
meas tran s2 find v(q) at=ts > /dev/null
meas tran sb2 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s2 gt vh) and (sb2 lt vh))

let tx = t0 + 3*tp + th - 5n
meas tran c3 when v(lclk)=vh rise=1 td=tx > /dev/null
let ts = c3 + th - 1n
meas tran s3 find v(q) at=ts > /dev/null
meas tran sb3 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s3 lt vh) and (sb3 gt vh))

let tx = t0 + 4*tp + th - 5n
meas tran c4 when v(lclk)=vh rise=1 td=tx > /dev/null
meas tran q4 when v(q)=vh cross=1 td=c4 > /dev/null
meas tran b4 when v(qb)=vh cross=1 td=c4 > /dev/null
let r4 = (q4 gt b4)*q4 + (q4 le b4)*b4 - c4
let tworst = (r4 gt tworst)*r4 + (r4 le tworst)*tworst
let ts = c4 + th - 1n
meas tran s4 find v(q) at=ts > /dev/null
meas tran sb4 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s4 gt vh) and (sb4 lt vh))

let tx = t0 + 5*tp + th - 5n
meas tran c5 when v(lclk)=vh rise=1 td=tx > /dev/null
meas tran q5 when v(q)=vh cross=1 td=c5 > /dev/null
meas tran b5 when v(qb)=vh cross=1 td=c5 > /dev/null
let r5 = (q5 gt b5)*q5 + (q5 le b5)*b5 - c5
let tworst = (r5 gt tworst)*r5 + (r5 le tworst)*tworst
let ts = c5 + th - 1n
meas tran s5 find v(q) at=ts > /dev/null
meas tran sb5 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s5 lt vh) and (sb5 gt vh))

let tx = t0 + 6*tp + th - 5n
meas tran c6 when v(lclk)=vh rise=1 td=tx > /dev/null
meas tran q6 when v(q)=vh cross=1 td=c6 > /dev/null
meas tran b6 when v(qb)=vh cross=1 td=c6 > /dev/null
let r6 = (q6 gt b6)*q6 + (q6 le b6)*b6 - c6
let tworst = (r6 gt tworst)*r6 + (r6 le tworst)*tworst
let ts = c6 + th - 1n
meas tran s6 find v(q) at=ts > /dev/null
meas tran sb6 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s6 gt vh) and (sb6 lt vh))

let tx = t0 + 7*tp + th - 5n
meas tran c7 when v(lclk)=vh rise=1 td=tx > /dev/null
meas tran q7 when v(q)=vh cross=1 td=c7 > /dev/null
meas tran b7 when v(qb)=vh cross=1 td=c7 > /dev/null
let r7 = (q7 gt b7)*q7 + (q7 le b7)*b7 - c7
let tworst = (r7 gt tworst)*r7 + (r7 le tworst)*tworst
let ts = c7 + th - 1n
meas tran s7 find v(q) at=ts > /dev/null
meas tran sb7 find v(qb) at=ts > /dev/null
let errs = errs + 1 - ((s7 lt vh) and (sb7 gt vh))

* supply current over the eight whole cycles, delivered (positive)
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
