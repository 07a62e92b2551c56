# A 2 ns time step voided a testmode run

## Seen

The converter benches were run with a maximum time step of 1 ns and of
2 ns (`tran 1n` against `tran 2n`), with breakpoints at every clock and
control edge from the PULSE and PWL sources and the logic's events either
way. Each set ran with `signoff sim`, three runs at once on three cores, on
the schematic.
The convert runs were `signoff sim signoff/bankcapsar.toml convert --corner C
--at vin=0.000586,0.559570,1.199414` for C = tt, ss and ff, with the
one-conversion deck. The testmode runs were `signoff sim
signoff/bankcapsar.toml testmode --corner tt --at code=0,1023 --samples 0`,
with the search then spanning +/-32 LSB in 9 frames (6.05 us). The table
below compares the figures and the run times.

| Runs | Figure | 1 ns | 2 ns |
|---|---|---|---|
| convert, 9 runs | code, abs_error_lsb | all ideal (0 LSB) | the same codes |
| convert, ss, 1.199414 V | top_min_v | 0.074274 V | 0.073549 V |
| convert, ss, 1.199414 V | top_headroom_v | 0.745406 V | 0.745344 V |
| convert, other 8 runs | top_min_v, top_headroom_v | | within 8 uV of 1 ns |
| convert, 9 runs | time points a run | 4104 to 4171 | 3038 to 3094 |
| convert, 9 runs | sum of run times | 301 s | 265 s |
| testmode, tt, code 1023 | flip_error_lsb, smp_lead_ns | 0.1875 LSB, 105.498 ns | 0.1875 LSB, 105.489 ns |
| testmode, tt, code 0 | flip_error_lsb | 0.1875 LSB | none (run voided) |
| testmode, 2 runs | run time | 66 and 71 s | 66 and 70 s |

With 2 ns the testmode run at code 0 logged "XSPICE time is behind vtime"
and "Error: time reversal (1.02069e-06->1.020101823e-06) in Icarus Shim
VPI!", so signoff voided it. The time is the first rising edge of SMP after
a test frame (the second frame's cycle 0 at 1.0 us, plus the wrapper's
20 ns).

## Cause

As read in the source of d_cosim, it runs Icarus forward only when
ngspice accepts a step, and cuts the step short when the logic makes an
output. When the shortened step fails in turn, ngspice goes back behind the
time that Icarus has already reached, which the shim refuses (design note
"A logic event during the supply ramp voided a run"). A longer step makes
such a second cut more likely. None of the runs at 1 ns here showed it.

The figures themselves hardly move. At either setting the simulator takes
steps of 13 to 43 ps through the dip of TOP when the mid code is applied
(0.5 ns below 0.2 V at ss), and the convert post reads every accepted
point.

## Fix

The convert, testmode and ripple benches keep `tran 1n`. Two other
settings were tried on the earlier two-conversion convert deck at tt
(0.559570 V, plain ngspice, three runs at once) and dropped. `set
xtrtol=7`, which lifts the trtol of 1 that XSPICE imposes, made the runs
1.4 to 1.8 times faster but turned the codes 1023 and 477 into 1022 and 478.
`option klu` gave the same codes and was 7 % faster there (47.0 s against
50.8 s), but no faster on the testmode deck (64.4 s against 63.0 s).
