bankcapsar blocks noise: comparator input noise of both settings, from .noise
* ============================================================================
* noise.sp   comparator input noise estimate from .noise, one seed
* ============================================================================
.csparam vdd_c={vdd}
.csparam vdd_o={vdd - 0.1}
.csparam vh={vdd/2}
.csparam lsb={vref/1024}
.csparam lsb12={vref/4096}

* ---- supplies and references -----------------------------------------------
Vdd    vdd      0      dc {vdd}
Vrefr  vrefr_s  0      dc {vref}
Rrefr  vrefr_s  vrefr  20
Vcm    vcm      0      dc {vcm}
Vnr    nr       0      dc 0
Xbias  vrefr    0      vbn  bias

* ---- preamp, inputs at VCM, the TOP side driven ----------------------------
* The top plates hold their charge through a decision, so no source
* resistance is put here: its noise is the sampled kT/C, which the model
* draws on its own.
Vtop   top   vcm  dc 0 ac 1
Xpre   vcm   top  vbn  nr  po  pon  vdd  0  0  preamp
Xlat   po    pon  0    nr   q    qb   vdd  0  latch

* ---- latch in its sensing phase --------------------------------------------
* Inputs at the preamp's output level from sources that add no noise, CLK
* high, d nodes held near VDD - 0.25 V (mid-way through the integration) and
* o nodes at VDD by noiseless resistors, so that the pair's noise and signal
* currents alone are compared.
Vlcm   lcm      0    dc 1
Vli    lp       lcm  dc 0 ac 1
Xlsn   lp       lcm  vdd  nr  ql  qbl  vdd  0  latch
Vdh    dh       0    dc {vdd - 0.25}
Rd1    xlsn.d1  dh   100  noisy=0
Rd2    xlsn.d2  dh   100  noisy=0
Ro1    xlsn.o1  vdd  100  noisy=0
Ro2    xlsn.o2  vdd  100  noisy=0

* the same latch fired from a copy of the preamp, for its integration time
Vck    ck   0     pwl(0 0 1n 0 1.2n {vdd})
Xpck   vcm  vcm   vbn  nr   kpo  kpon  vdd  0  0  preamp
Xlck   kpo  kpon  ck   nr   qk   qbk  vdd  0  latch

* ---- attenuation: plates to TOP - TOPD, with the real loads ----------------
Vb     b    0  dc {vref/2} ac 1
Xarr b b b b b b b b b b b b b b b b b b b b b b b b b b b b b b b b atop 0 cdac_array
Xdum 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 atopd 0 cdac_array
Xsw    atop   vcm   0    vdd  0  top_switch
Xswd   atopd  vcm   0    vdd  0  top_switch
Cw     atop   0     15f
Cwd    atopd  0     15f
Rh     atop   vcm   1g                 ; holds the plates' DC, as their charge does
Rhd    atopd  vcm   1g
Xapre  atopd  atop  vbn  nr  apo  apon  vdd  0  0  preamp
Xalat  apo    apon  0    nr  aq  aqb  vdd  0  latch

* ---- output noise over the band, over the gain at low frequency ------------
* 100 Hz is the lowest bin of the 4096-conversion record at 500 kS/s; below
* it the flicker noise is an offset of the record. ngspice has no periodic
* noise analysis: both parts are .noise estimates at fixed bias points.
.control
set num_threads=1
set numdgt=7

* attenuation, 10-bit and quiet settings
ac lin 1 1meg 1meg
let attenuation = real(v(atop) - v(atopd))
set atten = $&attenuation
alter vnr dc = $&vdd_c
ac lin 1 1meg 1meg
let attenuation_quiet = real(v(atop) - v(atopd))
set atten_q = $&attenuation_quiet
alter vnr dc = 0

* latch noise at its input, each setting: its integration time from the CLK
* edge to the o nodes 0.1 V down, then .noise at the sensing point over
* that window (a window of T passes sinc(pi f T)^2, 1/(2 T) of white noise)
op
let lcm_v = (v(po) + v(pon))/2
alter vlcm dc = lcm_v
foreach setting 0 1
  if $setting eq 1
    alter vnr dc = $&vdd_c
  end
  tran 10p 5n
  let ocm = (v(xlck.o1) + v(xlck.o2))/2
  meas tran tck when v(xlck.ck)=vh rise=1 > /dev/null
  meas tran tend when ocm=vdd_o fall=1 > /dev/null
  let tint_s = tend - tck
  set tint = $&tint_s
  noise v(xlsn.d1, xlsn.d2) vli dec 50 100 100g
  setplot previous
  let f = frequency
  let n = length(f)
  let x = pi*f*$tint
  let w = (x lt pi)*(sin(x)/x)^2 + (x ge pi)*0.5/(x^2)
  let y = w*inoise_spectrum^2
  let area = mean((f[1,n-1] - f[0,n-2])*(y[1,n-1] + y[0,n-2])/2)*(n-1)
  let latch_uv = 1e6*sqrt(area)
  if $setting eq 0
    set tint0 = $tint
    set latch = $&latch_uv
  else
    set tint1 = $tint
    set latch_q = $&latch_uv
  end
end
alter vnr dc = 0
let t_int_ps = 1e12*$tint0
let latch_uv = $latch
let t_int_quiet_ps = 1e12*$tint1
let latch_quiet_uv = $latch_q
print t_int_ps
print latch_uv
print t_int_quiet_ps
print latch_quiet_uv

* preamp noise, 10-bit setting
noise v(po, pon) vtop dec 20 100 10g
set pre = $&onoise_total
ac dec 20 100 10g
let gain = mag(v(po) - v(pon))
let gain_dc = gain[0]
meas ac band_hz when gain=gain_dc/sqrt(2) fall=1 > /dev/null
let pre_uv = 1e6*$pre/gain_dc
let latch_part_uv = $latch/gain_dc
let vn_rms_uv = sqrt(pre_uv^2 + latch_part_uv^2)
let vn_rms_lsb = 1e-6*vn_rms_uv/$atten/lsb
print gain_dc
print band_hz
print pre_uv
print latch_part_uv
print vn_rms_uv
let attenuation = $atten
print attenuation
print vn_rms_lsb

* preamp noise, quiet setting
alter vnr dc = $&vdd_c
noise v(po, pon) vtop dec 20 100 10g
set pre = $&onoise_total
ac dec 20 100 10g
let gain = mag(v(po) - v(pon))
let gain_quiet = gain[0]
meas ac band_quiet_hz when gain=gain_quiet/sqrt(2) fall=1 > /dev/null
let pre_quiet_uv = 1e6*$pre/gain_quiet
let latch_part_quiet_uv = $latch_q/gain_quiet
let vn_quiet_uv = sqrt(pre_quiet_uv^2 + latch_part_quiet_uv^2)
let vn_quiet_lsb12 = 1e-6*vn_quiet_uv/$atten_q/lsb12
print gain_quiet
print band_quiet_hz
print pre_quiet_uv
print latch_part_quiet_uv
print vn_quiet_uv
let attenuation_quiet = $atten_q
print attenuation_quiet
print vn_quiet_lsb12
.endc
.end
