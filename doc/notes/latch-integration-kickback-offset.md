# A slower latch moved the converter's test-mode flip at ff

## Seen

With the latch integrating longer for its noise (0.13 pF on each d node, its
tail at half width), `signoff sim signoff/bankcapsar.toml testmode --corner
ff --at code=512 --samples 0` gave flip_error_lsb = 1.6875 against 1 (0.3125
before the change). The comparator bench at ff, even with LCLK every 625 ns
as in test mode, decided every 0.1 LSB step right. In the converter's
waveform TOP fell 2.2 mV and TOPD 1.5 mV in the 0.2 ns after LCLK rose, a
0.9 mV differential kick inside the latch's 2 ns of integration; the flip
sat at TOPD - TOP = -1.6 mV (latch pair 16/0.5). A pair of 4/2 and the first
pair of 4/0.3, with the same capacitors, gave 1.5625 and 1.3125 LSB; the new
preamp with the first latch put the flip at 0 mV (scratch copy of the run).

## Cause

LCLK's edge kicks the latch's inputs, the preamp's outputs, and the pair's
gate-drain capacitance passes the kick to TOP and TOPD. In the core the two
plates' loads differ (the dummy's bottom plates sit on VSS, the array's hang
from the drivers), so for about a nanosecond TOP moves more than TOPD. The
first latch decides in about 0.15 ns, before that difference has grown; one
that integrates for 2 ns weighs it as input. The comparator bench drives
both arrays' plates alike, which keeps the reset's injection equal and hides
this.

## Fix

The integration capacitors are switched in by NR only. The 10-bit latch is
the first one again plus the switches' junctions, and the same test-mode run
gives 0.1875 LSB. In the quiet setting the preamp (13 MHz, 0.41 pF between
its outputs) passes little of a nanosecond-long kick, but the core's
asymmetry is not in the quiet bench, so that is not measured; it is to be
checked when the 12-bit mode's converter bench exists.
