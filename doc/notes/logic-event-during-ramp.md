# A logic event during the supply ramp voided a run

## Seen

`signoff sim signoff/bankcapsar.toml convert --corner ss --at
vin=1.199414`, with the converter benches' transient step raised from 1 ns
to 10 ns, gave no value: its log held one line, "Error: time reversal
(2.0001e-08->1.674565345e-08) in Icarus Shim VPI!", and signoff voids a run
on any ngspice error. The same deck at tt with a 1 ns step had passed.

## Cause

The bench timing wrapper of the logic delays every control output by
20 ns, so its outputs were x for the first 20 ns and took the reset state at
20 ns: 131 dac_bridges switched at once while VDD was still 34 mV into its
ramp. ngspice rejected the next time point after Icarus had already run to
20 ns, and went back to 16.7 ns; the Icarus shim cannot go back in time and
says so as an error.

## Fix

The wrapper's delayed outputs start in sar_logic's reset state (every
bench holds RST_N low from time 0), so nothing switches at 20 ns. This is
the state that the asynchronous reset gives the silicon within its first
nanoseconds; the RTL is unchanged. The rerun at ss, vin
1.199414 V, with the 1 ns step gave code 1023, 0 LSB, and no shim error.
With the 10 ns step the same error came back at the first control edge,
2.1458 us, so the fix of the reset state is not enough for long steps: the
converter benches keep `tran 1n`.
