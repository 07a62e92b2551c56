# The logic in d_cosim did not run when its .vvp path had capitals

## Seen

A scratch ngspice deck whose d_cosim model named a .vvp under
/tmp/hC/... gave DOUT = 0 for both conversions. The log's first line was
"/tmp/hc/.../...vvp: Unable to open input file", then only the warnings
"mismatched XSPICE/co-simulator input counts: 14/0" and "output counts:
143/0"; ngspice went on and finished the transient with every logic output
at 0 V and no error.

## Cause

Ngspice lowercases the string parameters of a .model line, the path
in sim_args too, whether it is quoted, given through a string .param, or
written after a file= key. A path with a capital letter then names a file
that does not exist, and d_cosim only warns.

## Fix

Netlists/sar_logic_cosim.spice names the file through $ROOT. A scratch
signoff project (root /tmp/hC, with a capital) showed that signoff inlines
the included netlist into the deck and points sim_args at a link in the run
folder, so the path has no capitals; that run gave codes 700 and 85. A plain
ngspice run outside signoff needs a copy of the netlist with $ROOT replaced
by a path without capitals. A deck that reads DOUT should also check that a
conversion happened at all (DONE rose), since a logic that did not load
gives a valid-looking code 0.
