# The TOP trunk inside Magic's side halo raised the top row

## Seen

With the 7.0 x 5.6 um pitch and the metal5 TOP trunk 0.8 um north of
the dummy ring, `signoff run signoff/cdac_array.toml --only drc,lvs,pex` gave
every unit of the top row (row 3) 1.5794 to 1.5811 fF of extracted wiring
capacitance to TOP, against 1.5779 to 1.5781 fF in rows 0 to 2 (read from
the netlist by a scratch script): a worst distance from the mean of
0.0067 % of a unit, a third of the unit_spread row's 0.02 %.

## Cause

The trunk was 7.0 um from the top row's bottom plates, inside the
8 um over which Magic couples an edge to other shapes, so only that row
gained capacitance to TOP.

## Fix

The trunk lies 2.0 um north of the ring, 8.2 um from the top row's
plates. The same run then gave 1.5779 to 1.5782 fF in every row, and
`signoff sim signoff/cdac_array.toml array_ac --corner tt` a unit_spread_pct
of 0.00043 % on the extracted array.
