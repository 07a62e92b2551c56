# TOP lines without metal5 VSS beside them coupled to the bottom plates

## Seen

A scratch variant of layout/cdac_array.tcl (8.4 x 6.8 um pitch, not
committed) drew the metal5 TOP lines with no metal5 VSS lines between them,
to lower TOP's capacitance to VSS. After `signoff run
signoff/cdac_array.toml --only drc,lvs,pex`, the extracted wiring capacitance
from each bottom plate to TOP ranged from 1.6067 to 1.6184 fF, read from the
netlist by a scratch script: a worst distance from the mean of 0.025 % of a
36 fF unit, over the 0.02 % of the unit_spread row. With the VSS lines the
same pitch gave 1.5732 to 1.5735 fF (0.0005 %). TOP to VSS fell from 174 to
122 fF.

## Cause

Magic couples an edge to shapes up to 8 um away (sidehalo 8 in the
kit's extraction rules). A unit's bottom-plate metal (its metal4 contact
strip, 1.6 um from its own TOP line) was reached by the TOP lines on both
sides of it, and the units of the two edge columns have a TOP line on one
side only: they were 0.008 and 0.011 fF below the other columns.

## Fix

The metal5 VSS lines stay, one over each column of contact strips,
1.6 um from the TOP line. TOP's capacitance to VSS was lowered instead by a
7.0 x 5.6 um pitch, 1.6 um TOP lines and no TOP line over the south dummy
row: 122.6 fF in the committed layout (`signoff sim signoff/cdac_array.toml
array_ac --corner tt`, extracted array).

The shield and these lines have since moved from VSS to VREFN, the quiet
reference ground, with their geometry unchanged. TOP's capacitance to them
is still 122.6 fF at tt (array_ac's top_vrefn_ff), and the worst
unit_spread is 0.0005 % (`signoff run signoff/cdac_array.toml`).
