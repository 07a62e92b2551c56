# The nine-frame input search missed the testmode bench's time

## Seen

The testmode bench's search spanned +/-32 LSB around the ideal
transition in 9 test frames (6.05 us). `signoff sim signoff/bankcapsar.toml
testmode --corner tt --at code=512 --samples 0`, beside one convert run,
took 67.2 s, and a plain ngspice run of the same deck at code 1023 took
63.0 s. The aim for one testmode run was about 50 s, since CI runs the deck
38 times (testmode_flip at 18 conditions, offset_no_trim over 20 seeds).

## Cause

One test frame gives one decision and costs about 1100 time points
(about 620 at the 1 ns step, and some 500 more around its ten clock edges
and its control edges), near 6.5 s a frame. The 2 ns step that would have
saved a quarter of the points voids runs (design note "A 2 ns time step
voided a testmode run").

## Fix

The search spans +/-16 LSB in 8 frames (5.425 us), with the same last
step of 1/8 LSB at every offset. Both rows judge well inside that span
(testmode_flip at 1 LSB, offset_no_trim at 8 LSB), and a flip outside it
prints no figure, so the row fails as it would have. The rerun `signoff sim
signoff/bankcapsar.toml testmode --corner tt --at code=512 --samples 0` took
56.2 s alone and 54.8 s in a second run, with the same flip error
(0.1875 LSB, schematic). The 50 s aim is not reached.
