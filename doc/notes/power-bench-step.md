# The power bench's longer time steps broke the conversion

## Seen

The power bench (benches/power.sp, the converter with its logic
mapped to sky130_fd_sc_hd in transistors, one frame after a 0.3 us ramp)
took 270 s at tt with `tran 1n 2.44u` (`taskset -c 3 signoff sim
signoff/bankcapsar.toml power --corner tt`). To find a faster setting, the
deck that run wrote was run again by `ngspice -b` in a scratch folder on one
core, each time with only its `.options` and `tran` lines changed. Two of
these settings made a wrong frame. With KLU and a 10 ns step ceiling
(`tran 1n 2.44u 0 10n`) the frame converted 0.600586 V to 514 instead of
512. With KLU, a 5 ns ceiling and reltol 3e-3, DONE never rose and VREF
drew nothing: the logic had stopped, and the pins read 75.6 uA.

## Cause

Not traced further. Both settings let the solver take steps that
the switching top plate and the logic's flip-flops cannot follow. The
current read from a frame that does not convert, or converts wrongly,
belongs to no real conversion.

## Fix

The bench uses KLU, a 5 ns step ceiling and the default reltol.
benches/post.py power now fails when the frame has no DONE pulse or its
code lies more than 2 LSB from the ideal code of the bench's input, so a
setting like the two above gives no figure. The settings that were tried
are listed in the table below (schematic, tt, 1.8 V, 27 C, code 512 in
each row unless said; times on one core, from `/usr/bin/time`; the
second, third and fourth rows ran their first 4 s before being held to
one core).

| Settings | Time points | Run time (s) | i_total_ua | Code |
|---|---|---|---|---|
| Sparse 1.3, `tran 1n 2.44u` (first deck) | 2978 | 270 | 78.555 | 512 |
| KLU, `tran 1n 2.44u` | 2981 | 181 | 78.548 | 512 |
| Sparse 1.3, `tran 1n 2.44u 0 5n` | 1221 | 200 | 78.547 | 512 |
| KLU, `tran 1n 2.44u 0 5n` (the bench) | 1207 | 109 | 78.558 | 512 |
| KLU, `tran 1n 2.44u 0 2n` | 1849 | 145 | 78.595 | 512 |
| KLU, method gear, `tran 1n 2.44u 0 5n` | 1630 | 165 | 78.113 | 512 |
| KLU, `tran 1n 2.44u 0 10n` | 1019 | 115 | 78.563 | 514 |
| KLU, `tran 1n 2.44u 0 20n` | 970 | 125 | 78.574 | 512 |
| KLU, reltol 3e-3, `tran 1n 2.44u 0 5n` | 905 | 79 | 75.645 | none |
| KLU, reltol 1e-4, `tran 0.1n 2.44u 0 0.25n` (finer) | 11500 | 562 | 78.238 | 512 |

The bench's setting reads 0.41 % above the finer run. The bench itself,
`taskset -c 3 signoff sim signoff/bankcapsar.toml power --corner tt`,
gave i_total_ua = 78.558 uA (VDD 45.494, VREFR 32.624, VREF 0.438, VCM
-0.001 uA) in 110 s.
