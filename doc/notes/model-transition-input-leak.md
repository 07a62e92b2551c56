# The model's transition into code 512 sat 0.3 LSB low at the fast corner

## Seen

The first runs of the transition bench, `signoff sim
signoff/bankcapsar.toml transition --corner C --at code=K -j 1` (noiseless
model from the DC block runs, against the testmode deck, array extracted),
gave a gap of 0.06 LSB at tt and 0.125 LSB at ss for both codes, 0.066 LSB
at ff for code 1, and 0.315 LSB at ff for code 512 against the limit of
0.25 LSB (design review T5). There the model's transition was 512.00 LSB
(0.600000 V) and the transistor flip 512.31 LSB (0.600366 V).

## Cause

The record of that ff run showed the bottom plates at 0.600306 V when
SMP_TOP fell in the last test frame, while the source behind the benches'
10 kOhm stood at 0.600439 V. A scratch DC sweep of the core with both
sampling switches closed gave a drop across the source of 133 uV at 0.6 V
(13 nA into VIN), 274 uV at 1.2 V and -11 uV at 0 V at ff, 125 C, and
less than 2.3 uV at tt and ss: the off drivers and TAP switches of the 32
units leak into the plates, and so into VIN. The model took the source
voltage as its sample, and code 1 sits where the drop is near zero.

## Fix

A DC block run gives the drop at 14 source voltages from 0 to 1.3 V, and
model/adc_core.sv samples the source less this drop, linear between the
points. It was first a deck of its own (about 4 to 6 s a run); the sweep
now opens the core block run (benches/blocks/core.sp), which every model,
convert and transition run makes. The reruns gave gaps of 0.062 and 0.060 LSB at
tt, 0.127 and 0.125 LSB at ss, and 0.074 and 0.201 LSB at ff (codes 1 and
512); at ff the model's transition into 512 moved to 512.11 LSB.

The rest of the gap is not modelled. The transistor flip is the middle of
the search's last 1/8 LSB bracket, so it carries up to 1/16 LSB. Before SMP
fell, V(TOP) - V(TOPD) stood at +51 uV at tt, +8 uV at ss and +84 uV at ff
in these records (about 0.05, 0.01 and 0.09 LSB at VIN). This is most
likely the top switches' charge, which does not cancel when the sampling
array sits on the input's source and the dummy on VSS; the comparator
offset bench, with stiff sources under both arrays, does not see it. A scratch transient of the core gave
+37, -28 and +82 uV, so it was not made a block run. At ss the comparator's
threshold in the testmode record lay between -15 and +105 uV, against the
offset bench's -62 uV.
