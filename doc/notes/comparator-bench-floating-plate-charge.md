# Floating top plates drifted in the comparator bench

## Seen

The comparator bench rebuilt on the extracted arrays (benches/comparator.sp,
`signoff sim signoff/bankcapsar.toml comparator --corner tt`, top plates
floating after reset) gave 3 wrong decisions. TOPD - TOP read 0.5 ns before
each LCLK was 0 before the first decision, but after the two full-scale
decisions it sat 0.10 to 0.13 mV below the intended +/-0.09 mV, while the
plates' node was at its value to the microvolt. The shift stayed with LCLK
held low, and left when the preamp was taken off the plates.

## Cause

Numerical, not the circuit. At ngspice's default reltol (1e-3) the charge on
a floating node is not kept through a large swing of the nonlinear gate
capacitance on it: a 0.5 V swing of TOP through the preamp's input pair left
about 0.1 mV. Scratch runs of the same deck gave a shift of about 5 uV at
reltol 1e-4 and under 1 uV at 1e-5, in the same run time (19 s), since the
0.05 ns time step sets the cost.

## Fix

The comparator and quiet-setting benches set `option reltol=1e-5`. The
offset bench steps its plates by 31 mV at most from reset and was left as it
is. The converter benches (convert, testmode, ripple) also float TOP through
a conversion at the default reltol; they were not examined here.
