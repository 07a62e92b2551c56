# Erasing the generator's contact via cut the bottom plates

## Seen

A scratch variant of layout/cdac_array.tcl (not committed) erased the
via3 and the metal4 strip of the generator's bottom-plate contact in the
unit cell, so that no bottom-plate metal would face the metal5 TOP lines.
`signoff run signoff/cdac_array.toml --only drc,lvs,pex` failed DRC with
metal3 width and spacing errors (m3.1: 180 in KLayout's deck; met3.1: 240 and
met3.3d: 124 in Magic's), and LVS found the 28 dummies' bottom plates
floating ("60 in the layout, 32 in the schematic").

## Cause

Magic's `erase via3` takes the contact off both planes that it
joins, so it cut a slot into the metal3 bottom plate. The dummies' bottom
plates had reached VSS only through that strip.

## Fix

The generator's contact is kept as drawn, and the shield's metal5 line
above each column of contact strips (on VREFN now, on VSS then) shields it
from TOP (design note "TOP lines without metal5 VSS beside them coupled to
the bottom plates").
