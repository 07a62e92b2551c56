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

## Second cut: the span by the row's limit

After the comparator work, a `signoff run signoff/bankcapsar.toml` took
179.0 core-minutes against a budget of 150, 59.4 of them in the testmode
bench's 38 runs (44 to 150 s each, eight at a time). The search had been
cut to +/-8 LSB in 7 frames (4.8 us), with the same flips at ss.

The span now follows the row that judges the code. Code 1 (offset_no_trim,
limit 8 LSB, 20 mismatch seeds) keeps +/-8 LSB in 7 frames; every other
code (testmode_flip, limit 1 LSB, no mismatch) searches +/-2 LSB in 5
frames (3.55 us). Both end on the same 1/8 LSB step. The tester
(benches/logic/vin_search.sv) starts both searches at the ideal transition,
so VSET does not move before the first frame; it only begins at a lower
trial bit. The deck sets its stop time from the code (`.csparam`), and
post.py counts the frames by the same rule. A flip outside +/-2 LSB prints
no figure, so testmode_flip fails there as it would have at 2 LSB or more.
`signoff sim signoff/bankcapsar.toml testmode --corner tt --at code=512`
gave the same flip error as before (0.0625 LSB); the same command also ran
20 mismatch seeds at code 512, a condition that no row names, and 3 of them
printed no flip within +/-2 LSB.

In the next full `signoff run` the 18 runs at +/-2 LSB took 69.2 s on
average and the 20 at +/-8 LSB 80.1 s, and the bench's sum fell to
47.6 core-minutes, with testmode_flip at worst 0.1875 LSB (ff, code 512).
