# The kit's MIM generator drew every unit at the origin

## Seen

The first layout/cdac_array.tcl called the kit's generator
(sky130::sky130_fd_pr__cap_mim_m3_1_draw) in the top cell once a tile,
with the box moved to the tile first. `signoff run signoff/cdac_array.toml
--only drc,lvs,pex` then failed LVS with "cap_mim_m3_1: 1 in the layout, 32
in the schematic", and DRC with a metal3 minimum-area error (met3.6) at
every via2 pad: 32 in KLayout's deck, 96 in Magic's.

## Cause

The generator's drawing routine sets the box to 0 0 0 0 before it
draws, so it draws at the origin of the cell in edit whatever the box was.
The 60 calls painted one unit over itself, and the via2 pads at the tiles
were left as lone squares of metal3.

## Fix

The unit is drawn once into its own cell, cdac_unit, and placed 60
times with `getcell`. The same run then passed DRC and LVS, with 60 MIM
devices in the layout, of which LVS drops the 28 shorted dummies.
