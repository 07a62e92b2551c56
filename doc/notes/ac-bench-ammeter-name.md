# The ac bench's loop could not name its ammeters

## Seen

The first benches/array_ac.sp read each bottom plate's current in a
`while` loop as `vb$n#branch`. `signoff sim signoff/cdac_array.toml
array_ac --corner tt` stopped with "Error: n#branch: no such variable" and
voided the run.

## Cause

Ngspice takes `#` as part of a variable's name, so `$n#branch` asked
for a variable named `n#branch`, not for `$n` followed by `#branch`.

## Fix

The loop reads `i(vb$n)`, where the parenthesis ends the name. The
same command then printed unit_spread_pct = 0.00043 (extracted array).
