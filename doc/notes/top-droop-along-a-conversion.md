# The held top plate's droop was not the converter's

## Seen

The crossing row top_droop holds the top plate at 1.5 V with the switch off
for 2 us and misses at ff, 1.7 V, 125 C (4.04 LSB against 0.25 LSB; design
note "The held top plate drooped 4 LSB at the 1.7 V hot crossings"). A
conversion does not hold the plate there. From a full-scale acquisition the
plate stands highest for the first decision only, and within a few LSB of
VCM from the fifth on. No run showed what the plate loses along a real
conversion at that crossing (review finding T8).

## Cause

The droop bench fixes the plate's level and time so that leakage alone is
measured. Leakage through the top switch's off pmos falls steeply with the
plate's level, so the held figure says little of a conversion.

## Fix

benches/post.py convert now prints TOP's highest level over the frame
(top_max_v) and its drift over the conversion (top_drift_lsb). The drift is
TOP at the last decision less its charge-conservation value, divided by the
attenuation a. That value is TOP_ref + a(Vdac - VIN_ref), where TOP_ref and
VIN_ref are read just before SMP falls and Vdac is the DAC level at the last
decision. The attenuation is the slope of TOP against the DAC level over the
five string decisions of the same run. For 0.55957 V at tt the fit gives
0.8312, and the agree bench's block runs give 0.8321 at the same corner and
input. In a conversion of 0.001758 V (the centre of code 1) the plate stands
a(0.6 V - VIN) above VCM for the first decision, close to the highest that
any input gives. The held row and its miss are unchanged, and the crossings
table gains two rows at ff, 1.7 V, 125 C (conversion_top_drift and
conversion_top_high).

The table below gives the figures of `signoff sim
crossings/bankcapsar-crossings.toml convert --corner CROSSING --at
vin=0.001758 -j 1`. They are from transistors, with the unit array
extracted and every other block from its schematic. In both runs the
code was 1.

| Crossing | TOP at the first decision (V) | top_max_v (V) | Attenuation | Drift (LSB) | TOPD's move (LSB) |
|---|---|---|---|---|---|
| ff_1v7_hot | 1.385 | 1.397 | 0.8118 | +0.014 | -0.047 |
| ss_1v7_hot | 1.410 | 1.417 | 0.8552 | +0.001 | -0.028 |

A 2 % error in the attenuation moves the drift by 0.01 LSB at this input,
because the DAC ends 0.51 to 0.53 LSB from VIN. The drift is thus within 0.03 LSB
at both crossings, where the held plate gives 4.04 and 0.57 LSB. The other
three crossings were not run at this input.
