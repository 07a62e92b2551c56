bankcapsar blocks core: input drop, attenuation, top-plate loads and the VREF drop
* ============================================================================
* core.sp   input drop, loads on TOP and TOPD, and the VREF drop, one seed
* ============================================================================
* One deck for every DC and AC run of the core, so that ngspice expands the
* core's 573 devices once: each expansion takes about 3 s of a block run.
.include $ROOT/netlists/adc_core.spice
.csparam vdd_now={vdd}                 ; the supply for alter in .control

* ---- supplies and references -----------------------------------------------
* VREF's only DC load is the drivers' leakage, through its 20 Ohm.
Vdd    vdd     0       dc {vdd}
Vref   vref_s  0       dc {vref}
Rref   vref_s  vref    20
Rrefr  vref_s  vrefr   20
Rrefn  vrefn   0       20    ; VREFN, the quiet reference ground, returns to the references' ground
Rrefrn vrefrn  0       20    ; VREFRN, the string's own return
Vcm    vcm_s   0       dc {vcm}
Rcm    vcm_s   vcm     1k

* ---- input -----------------------------------------------------------------
Vin    vin_s   0       dc {vref/2} ac 1
Rin    vin_s   vin     10k
Cin    vin     0       0.5p

* ---- controls, held: bottom plates at VIN, tap 0 selected ------------------
* The top switches start closed, for the input drop, and open after it.
Vsmpt  smpt    0       dc {vdd}
Vsmp   smp     0       dc {vdd}
Vup    up      0       dc 0
Vdn    dn      0       dc 0
Vtap   tp      0       dc 0
Vsel   sel     0       dc {vdd}

* ---- converter core ----------------------------------------------------------
Xcore vdd 0 vref vrefr vrefn vrefrn vcm vin 0 clki smpt smp
+ up up up up up up up up up up up up up up up up 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 dn dn dn dn dn dn dn dn dn dn dn dn dn dn dn
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 tp 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 cmp adc_core

* ---- test currents into the floating top plates ----------------------------
* An element on xcore.top joins the core's own TOP node, because ngspice
* names a subcircuit's inner nodes so. 1 GOhm holds each plate's DC at VCM,
* as its sampled charge does; at 1 MHz it is 1e-4 of the plate's admittance
* and adds only to the real part.
Itop   0          xcore.top   dc 0 ac 0
Itopd  0          xcore.topd  dc 0 ac 0
Rtop   xcore.top   vcm  1g
Rtopd  xcore.topd  vcm  1g

.control
set num_threads=1
set numdgt=9
let w = 2*pi*1e6

* input drop while sampling: both switches closed, drivers open, tap 0
* selected. The off drivers and TAP switches leak into the bottom plates,
* and so into VIN through its source; VREFP sits on tap 0, as after any code
* on a carry. The top plates sit on VCM, so their 1 GOhm carry nothing.
* Source voltage and its drop, 0 to 1.3 V, 14 points.
dc vin 0 1.3001 0.1
let grid = v(vin_s)
let drop = 1e6 * (v(vin_s) - v(vin))
let input_points = length(grid)
print input_points
let k = 0
while k < length(grid)
  set n = "$&k"
  let vin_grid_$n = grid[k]
  let vin_drop_uv_$n = drop[k]
  print vin_grid_$n vin_drop_uv_$n
  let k = k + 1
end
alter vsmpt dc = 0

* attenuation, bottom plates at VIN, top switches open
ac lin 1 1meg 1meg
let attenuation = real(v(xcore.top) / v(vin))
print attenuation

* mid code 512: units 0 to 15 at VREF, unit 16 on tap 0, the rest at ground
alter @vsmp[dc] = 0
alter @vup[dc] = vdd_now
alter @vdn[dc] = vdd_now
alter @vtap[dc] = vdd_now
alter @vin[acmag] = 0
op
let vref_drop_uv = 1e6 * (v(vref_s) - v(vref))
print vref_drop_uv

* whole TOP, then whole TOPD, each plate alone driven
alter @itop[acmag] = 1
ac lin 1 1meg 1meg
let top_total_ff = 1e15 * imag(1 / v(xcore.top)) / w
print top_total_ff
alter @itop[acmag] = 0
alter @itopd[acmag] = 1
ac lin 1 1meg 1meg
let topd_total_ff = 1e15 * imag(1 / v(xcore.topd)) / w
print topd_total_ff
.endc
.end
