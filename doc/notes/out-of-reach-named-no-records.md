# The crossings' out-of-reach row named no records

## Seen

`make crossings` at commit 38b51a8 printed, under its spec check,
`error top_droop: out_of_reach of top_droop: there is no file two LVT pmos
in series in the top switch: ...`. The row was not judged as a recorded
miss: it could not run, and only its line on signoff/pending kept the
verdict at SIGNOFF OPEN rather than a plain failure.

## Cause

crossings/bankcapsar-crossings.toml gave the row's three attempts as
sentences. signoff reads out_of_reach as the paths of three files, the
records of three different attempts, and stops the row when one is
missing.

## Fix

Each attempt has a record under doc/attempts/: the row, the commit it was
made on, the change, the commands run and their figures, and why it was not
kept. top_droop names its three records, and the quiet setting's two rows,
missed at the same crossing, name the records of the three clamps tried.
`make crossings` at commit 8cc17f0 then judged all three rows as unmet and
recorded as out of reach, with SIGNOFF OPEN (doc/crossings.md).
