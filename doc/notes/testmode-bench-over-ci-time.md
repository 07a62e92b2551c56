# The testmode bench's 31 frames did not fit CI's time

## Seen

`signoff sim signoff/bankcapsar.toml testmode --corner tt --at
code=512 --samples 0` with the 1 ns step that the converter benches keep
(design note "A logic event during the supply ramp voided a run") took
5 min 5 s for 31 test frames (20.95 us). `signoff run` runs the testmode
deck 38 times (testmode_flip: 6 codes at 3 corners; offset_no_trim: 20
seeds at tt), besides 48 conversions: about 36 minutes on 8 cores before
any other bench, over CI's 35 minutes (design review R8).

## Cause

One test frame (625 ns) gives one decision, so the run time is set
by the number of input steps; the 1 LSB steps from 2 to 10 LSB on each side
of the transition took 18 of the 31 frames.

## Fix

2 LSB steps outside the 0.25 LSB window around the ideal transition:
23 frames, 15.95 us. The window that judges testmode_flip (1 LSB) is
unchanged; a flip outside it is placed to within 1 LSB, against the 8 LSB
limit of offset_no_trim. The rerun `signoff sim ... testmode --corner ss
--at code=1023 --samples 0` took 4 min 57 s and gave a flip error of
0.125 LSB.
