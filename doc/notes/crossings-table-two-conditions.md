# The crossings table refused a row with two conditions

## Seen

The first `make crossings` with the droop bench added stopped after the
sign-off run with "crossings_table.py: build/signoff/bankcapsar-crossings/
spec/values.csv:48: top_droop at ss_1v7_hot twice", and wrote no table.

## Cause

crossings/crossings_table.py keyed each figure by its row and crossing
only. The droop row runs at two top-plate voltages at each crossing, so two
records shared a key, which the script takes as a garbled table.

## Fix

A figure is now keyed by its row, its condition (the words after the
crossing, such as vtop=1.5) and its crossing, and the table gives one line
a row and condition. A test reads a table with two conditions of one row.
A record that repeats a row, condition and crossing still fails.
