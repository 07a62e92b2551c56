bankcapsar blocks input: drop of VIN across its source while sampling
* ============================================================================
* input.sp   input leakage through the VIN source, one seed
* ============================================================================
.include $ROOT/netlists/adc_core.spice

* ---- supplies and references -----------------------------------------------
Vdd    vdd     0       dc {vdd}
Vref   vref_s  0       dc {vref}
Rref   vref_s  vref    20
Rrefr  vref_s  vrefr   20
Vcm    vcm_s   0       dc {vcm}
Rcm    vcm_s   vcm     1k

* ---- input, the benches' source --------------------------------------------
Vin    vin_s   0       dc {vref/2}
Rin    vin_s   vin     10k
Cin    vin     0       0.5p

* ---- sampling: both switches closed, drivers open, tap 0 selected ----------
* The off drivers and TAP switches leak into the bottom plates, and so into
* VIN through its source. VREFP sits on tap 0, as after any code on a carry.
Vsmpt  smpt    0       dc {vdd}
Vsmp   smp     0       dc {vdd}
Vsel   sel     0       dc {vdd}

Xcore vdd 0 vref vrefr vcm vin 0 clki smpt smp
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ sel 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 cmp adc_core

* ---- source voltage and its drop, 0 to 1.3 V, 14 points --------------------
.control
set num_threads=1
set numdgt=9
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
.endc
.end
