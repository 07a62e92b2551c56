# The ground-bounce bench's fast tone voided its runs

## Seen

The first run of the ground-bounce bench, `signoff sim
signoff/bankcapsar.toml bounce --corner ss --at vdd=1.8 --at temp=125 --at
vin=0.600586 --at fbounce=97.1667e6` with `tran 1n`, logged 16 lines of
"Error: time reversal (...) in Icarus Shim VPI!", and signoff voided it.
The first came at 2.270744 us, 20.7 ns after the tone started on the last
cycle of the quiet frame. Every one came 20.73 to 20.74 ns after the start
of a cycle, where the logic's delayed outputs change. The same deck with
`tran 0.5n` logged 7 of them, one of them 20.73 ns after the middle of
cycle 3, where SMP falls. With `tran 0.25n` it logged none, in a run of
234 s (plain ngspice, one other run beside it) against 84 s at 1 ns.

## Cause

d_cosim cuts the analog step at each output event of the logic, once
Icarus has run to it. The shim prints the error when ngspice then asks for
a time more than one Icarus tick behind the time already reached, that is,
when the step that meets the event is rejected and retried shorter. The
97 MHz tone keeps the truncation error of every step high, so a step of up
to 1 ns that ends on a control edge fails more often than in the other
converter benches (design note "A 2 ns time step voided a testmode run").

## Fix

The bench puts breakpoints just before the control edges: two pulse
sources, each into its own 1 kOhm resistor and tied to no other node, have
corners at 20.5 and 20.6 ns after the start of every cycle and after the
middle of cycle 3 of every frame. ngspice shortens its step after a
breakpoint, so the step that meets the edge 0.13 ns later is short. With
the corners after the cycles' starts alone, the run at 1 ns gave no error,
but a run at 0.5 ns gave one at 4.833230 us, SMP's fall in the third frame,
so the frame's SMP edge has its own source.

With both sources the same run at 1 ns took 111 s and gave no error, nor
did any of the five runs of the bench's rows, and gave disturbance_lsb
19.236 LSB; at 0.5 ns, 149 s (plain ngspice, one other run
beside it) and 19.367 LSB, with the same codes (512 quiet; 520, 499 and
519 disturbed). At 0.25 ns without the sources it gave 19.393 LSB. The
bench keeps `tran 1n`: the figure moves by 0.7 % at half the step, and the
five runs stay within their 18 core-minutes.
