# The latch repeated its last large decision

## Seen

The first full run of the comparator bench (benches/comparator.sp,
signoff sim at tt) failed its measures: after each 0.55 V decision, Q and QB
never changed again. Dumping the nodes showed the preamp right (OUTP - OUTN
about +/-1.1 mV, the sign of the input, before each LCLK edge) but the
StrongARM output o1 falling in every decision after the +0.55 V one and o2 in
every decision after the -0.55 V one: a memory of the last large decision
bigger than the 0.1 LSB input (about 1.1 mV at the latch).

## Cause

O1 and o2 drove the two NAND gates of the SR latch directly. A NAND
input's capacitance depends on the gate's other input: with the series nfet
below on, the input nfet's channel reaches ground, and with it off, it does
not. So the held state set unequal loads on o1 and o2, and the side with the
lighter load fell faster in the next decision, whatever the input.

## Fix

O1 and o2 each drive an equal pair of inverters (0.42/0.84 um) before
the NAND SR latch, so the StrongARM sees the same load on both sides in every
state. Rerun (comparator, tt, ss, ff): decision_errors = 0 with alternating
0.1 LSB inputs after decisions of +/-0.55 V. A scratch copy of the bench at
0.01 LSB (ss) also followed the sign of every input that had settled to it.
