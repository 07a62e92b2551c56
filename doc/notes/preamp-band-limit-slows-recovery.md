# Band-limiting the 10-bit preamp broke its recovery

## Seen

The first cut of the lower-noise preamp (pair l = 1.0, loads of two 36 um
segments, a 1.5 um MIM pair between the outputs, the quiet switches at 64
and 8 um) was well within the 10-bit noise budget, but the comparator bench
at ss gave 2 wrong decisions: the first 0.1 LSB decision after each
full-scale one. 0.5 ns before LCLK the preamp's output was +0.73 mV where
the settled value is -1.07 mV. The same bench with the earlier preamp had 85
to 90 % of the settled output at that point.

## Cause

In the half cycle the DAC stand-in, which settles at the DAC's budget (0.1
LSB in 35 ns, 4 ns), and the preamp settle in cascade, so a preamp pole
several times slower than before multiplies the DAC's remnant at LCLK, and
the preamp's recovery from saturation adds to it. A larger input pair slows
TOP itself: its gate charge flows through the plates. At a fixed speed the
pair's thermal noise goes as bandwidth over gm, so C_out*G can only be
raised at the 10-bit speed by raising gm.

## Fix

The 10-bit setting has no capacitor of its own: pair l = 0.8 (24 um2 a side,
for the offset), 20 kOhm loads, and the tail at 1.75 times its old current
(5 x 14 uA); the latch is the first one in this setting (see the note on the
latch's integration and the kick). At ss the preamp's output reaches 54 to
66 % of its settled value by LCLK after a full-scale decision (scratch copy
of the bench), the bench gives 0 errors at tt, ss and ff, and the noise at
ss, 125 C is 0.225 LSB without mismatch and 0.222 to 0.230 over the 20 seeds
(model bench, band 138 MHz). The quiet setting's switches are sized with
their junctions counted in the 10-bit band.
