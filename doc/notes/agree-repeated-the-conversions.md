# The agree and transition benches ran the converter's decks twice

## Seen

A `signoff run signoff/bankcapsar.toml` of the work on the comparator
(before this fix) took 179.0 core-minutes, read from its run folders,
against a budget of 150. The agree bench's 48 runs took 46.3 of them and the
transition bench's 6 runs 8.6, and most of each run was one transistor
conversion: the convert deck at the row's input (agree), or the testmode
deck at the row's code (transition). The convert bench had already run the
same 48 decks (36.0 core-minutes), and the testmode bench the three at code
512, through the same header and the same netlist.

## Cause

signoff runs every bench in its own folder, and the two command benches ran
their decks again because nothing told them that the deck benches' runs
were the same runs.

## Fix

scripts/runkey.py makes a key of everything that a deck run reads: the
header (process files, seed, temperature, supply and the row's
parameters), the netlist of the cells, the deck and every project file it
reaches through $ROOT (the core, the logic fixture, the converter and the
logic's compiled .vvp). post.py writes the key and its figures into each
convert and testmode run's folder. Through one function of the block runs'
script (converter_deck), the agree and transition benches compute
the key of the run that they would make and take the code, or the flip,
from the deck bench's run of their own name (convert/ss_vin_0.55957 for
agree/ss_vin_0.55957) in the same sign-off folder when the key is equal and
that run's log holds no error; each prints convert_run_reused or
testmode_run_reused (1 taken, 0 run here). In every other case the bench
runs the deck itself, as before: no such run (`signoff sim` of agree
alone), another key (a changed deck, netlist or condition), an error, or a
run not yet ended (signoff starts the agree runs after the convert runs in
CI, but nothing makes it wait). The block runs and the model still run in
every agree and transition run. tests/test_runkey.py holds the key to each
of its parts.

Left as it is: the key reads the project's files when post.py ends, not
when the deck began; within one `signoff run` they do not change.
