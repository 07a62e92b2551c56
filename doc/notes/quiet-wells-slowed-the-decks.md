# The quiet wells slowed every converter deck

## Seen

The CI run of commit d6c8c80, the first with the quiet ground, summed
179.6 core-minutes over 176 runs against the 150 of the budget (the
bounce bench's five runs 20.1 of them). The convert deck's ngspice run, the
core of most converter runs, took 28.1 s alone against 21.8 s on the
circuit before the quiet ground, with the same 16,160 Newton iterations:
the matrix load took 19.4 s against 15.7 s and the factoring 4.3 s against
2.4 s, with 3984 fill-ins against 1116 (`rusage all` after the tran line
of a copy of the convert run's deck at tt, 0.55957 V, the two decks run
at once).
With eight runs at once this machine slows each run two to three times,
so the core-minutes grew more than the single run.

## Cause

Each device whose body or source sits on a node other than ground stamps
its body terms into the matrix, and VREFN, VREF and VDDQ had become the
bodies, sources or supplies of about 300 devices, rows that fill in as the
matrix is factored. The drivers' local SMPB inverters (64 devices) and the
UP and TAP gates' pull-ups on VDDQ added most of VDDQ's share. Moving the
drivers' switches back onto the substrate is no fix: in an .ac run of the
sampling state at 97.17 MHz the sampled error rose from 0.21 to 1.72 LSB
(design note "VSS reached the top plates by many paths").

## Fix

One SMPB buffer between VREFN and VDDQ in the core for the 32 sampling
pmos gates, in place of an inverter in each driver, and the UP and TAP
gates' pull-ups back on VDD (their pull-downs stay on VREFN): 3262
fill-ins and 21.5 s for the same deck, against 24.9 s for the deck before
the change in the same pair of runs. The ripple bench runs one quiet and
three rippled conversions instead of four and four, as the bounce bench
does (8.3 us a run instead of 16.3). The bounce bench at ss kept its
figures (0.21 to 0.31 LSB) and gave 0.41 LSB at ff, where it gave 0.37.
ngspice's device bypass (`.options bypass=1`) cut the deck from 28.1 to
21.1 s but
moved the floating top plates' charge: at ss, 0.000586 V, top_drift_lsb
went from 0.019 to 0.51 LSB, and the test-mode flip at ff, code 32, from
0.19 to 0.44 LSB; it is not used.
