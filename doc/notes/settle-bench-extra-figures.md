# The settling bench printed its final values as figures

## Seen

The first run of the settling bench (benches/settle.sp, signoff sim at
ss) printed `vf16`, `vf17`, `vf24` and `vfp` beside the two settling times.
Every `name = number` line a deck prints is read as a figure, so the bench
handed four unwanted figures (the final node voltages) to the sign-off table.

## Cause

The final values were taken with `meas tran ... find ... at=`, and
ngspice prints each `meas` result in that form.

## Fix

The final value is now the mean of the node over the last 0.5 ns of the
cycle, worked out with `let` (which prints nothing), so the bench prints only
`t_settle_msb_ns` and `t_settle_tap31_ns`. The first run (time step
0.05 ns) gave 6.9 ns and 11.7 ns; the rerun with `let` (time step 0.1 ns,
signoff sim at ss) gave 6.8 ns and 11.7 ns and printed nothing else.
