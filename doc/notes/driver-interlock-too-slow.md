# The bottom-plate driver's interlock was too slow to simulate

## Seen

The first whole-converter run, `signoff sim signoff/bankcapsar.toml
convert --corner tt --at vin=0.559570`, converted correctly (code 477, 0 LSB)
but took 5 min 20 s for 5.45 us. Its log gave 42 s to subcircuit and
parameter expansion alone and about 30 s of analysis per simulated
microsecond of converting. At that rate the CI rows (48 conversions and 38
test-mode runs of 19.4 us) needed about 800 core-minutes, against 35 minutes
on 8 cores.

## Cause

The first bp_driver gave break-before-make with a NAND3 and two NOR3
gates cross-coupling its three gate nodes: 36 MOSFETs a unit, 1152 of the
converter's 1400. Both the expansion and the per-step load of the sky130
models grow with the device count.

## Fix

The driver now has 12 devices: the six switch devices, one inverter for
the sampling pmos gate, and a skewed inverter (long, weak pull-down) for
each of the UP and TAP pmos gates, so each pmos turns on later than it turns
off. The same convert run then took 69 s; the settling bench at ss still
gave 6.7 ns (MSB step) and 11.7 ns (tap-31 step) and the switch-resistance
bench was unchanged (the switch devices are the same). What the skew gives
and does not give is measured in the cell's header; the TAP nmos still turns
on 0.12 ns before the UP pmos is off. The interlocked cut is not kept.
