# The agree bench repeated the converter's runs, then read another bench's

## Seen

A `signoff run signoff/bankcapsar.toml` of the comparator work took 179.0
core-minutes, read from its run folders, against a budget of 150. The agree
bench's 48 runs took 46.3 of them and the transition bench's 6 runs 8.6,
and most of each run was one transistor conversion: the convert deck at the
row's input (agree), or the testmode deck at the row's code (transition).
The convert bench had already run the same 48 decks, and the testmode bench
the three at code 512, through the same header and netlist.

The first fix let the agree and transition benches take the code, or the
flip, from the convert or testmode bench's run of the same name when a key
of everything that the run read was equal. In the CI run of bb4fd74 all 48
agree runs took the convert bench's conversion. That broke the rule that
benches share no results (design review V1): a bench's figure was no longer
made by its own run, and which figure model_agreement read depended on
which run signoff had finished first.

## Cause

signoff runs every bench in its own folder. The agreement of the model with
the transistors needs both codes at the same input and conditions, and they
were made by two benches.

## Fix

One bench makes both codes. The convert bench is a command bench
(model/convert_bench.py) that lists every cell and, in its own run
folder, runs benches/convert.sp through the run's header and netlist and
reads it with post.py convert, then makes the DC block runs (noise off) and
runs the noiseless model at the same input. It prints the transistor code,
code_model and gap_lsb, the conversion's figures (abs_error_lsb, the top
plate's range and drift) and the block figures. model_agreement reads
convert.gap_lsb, and convert_typical, codes_16dc, top_plate_low and
top_plate_high read the same figures as before. The agree bench, the run
keys and post.py's key files are gone. The transition bench runs its own
testmode deck at every code and corner.

Each convert run is the deck and about 5 to 7 s of block runs and model:
`signoff sim signoff/bankcapsar.toml convert` took 27.4 s at tt, 0.55957 V
(20.7 s of deck) alone, and 32.0 to 36.1 s at ss and ff, 0.000586 and
1.199414 V, two runs at a time (25.2 to 29.3 s of deck). In the CI run of
bb4fd74 a convert run took 31.6 to 65.3 s and an agree run 4.3 to 13.5 s,
its block runs and model alone. The transition bench's three runs at code
512, which took the testmode runs in CI (5.0 s each), now run the deck:
37.3 and 43.3 s at ss, code 512, in two `signoff sim` runs on this machine.
