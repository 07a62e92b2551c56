# The logic bench counted checks it had not made

## Seen

A scratch copy of the project in which normal frames of codes 0 to 31
raise no DONE gave `benches/logic/run.sh` failures = 32 and still
checks = 3071, the count of frames the bench had asked for (design review
T3).

## Cause

check_frame incremented the count before it waited for DONE, so a frame
whose DONE never came counted as checked, and logic_bench_checks could
not fall below the loop count.

## Fix

A frame counts once its DONE has come and its DOUT (and, in test
frames, CMP_OUT) has been compared. The same scratch copy then gave
failures = 32 and checks = 3039; the clean tree gives checks = 3071
against the limit of 2048 (`signoff sim signoff/bankcapsar.toml logic
-j 1`).
