# The comparator bench's top-plate stand-in settled slower than stated

## Seen

A scratch copy of the comparator bench at 0.01 LSB inputs (signoff sim
at ss) gave decision_errors = 2 and a t_resolve_ns of 251 ns (a crossing found
in a later cycle). The two wrong decisions were the first small ones after a
0.55 V decision; the input there, read 0.5 ns before LCLK, was +41 uV and
-42 uV, of the sign of the large step before it, against the intended
-/+10.8 uV. The comparator had followed the input it was given.

## Cause

The stand-in for each top plate (1.1 pF fed through 3.6 kOhm) was
described as settling a 0.55 V step to 0.1 LSB-equivalent in 34 ns; with
the preamp's gate load its time constant is about 4.5 ns, which takes about
38 ns. The 0.1 LSB bench passed, but with only about 60 % of the stated
overdrive in those two decisions.

## Fix

3.3 kOhm (about 4.2 ns, 0.1 LSB-equivalent in about 36 ns), and the
bench's header now states the remnant that the first 0.1 LSB decision after
a large one still carries (about 23 uV at tt, so about 0.08 LSB). The 0.01 LSB
case is not a bench row; the t_resolve figure of a decision that fails is
not meaningful, and decision_errors counts it.
