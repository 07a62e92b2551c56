# The comparator bench's reset left an offset on one plate

## Seen

In the first cut of the rebuilt comparator bench the top plate's array was
driven through the DAC stand-in's 13 kOhm and the dummy's plates sat on VSS.
TOPD - TOP read -0.16 mV just after the top switches opened, before any
decision: more than the 0.1 LSB steps of the bench (0.09 mV at TOP).

## Cause

During the 200 ps reset edge the array's bottom plates were held only
through 13 kOhm, so TOP looked like the array in series with its plates' 0.4
pF, while TOPD looked like the whole array. The two top switches, equal as
they are, then split their channel charge differently between the plate and
VCM.

## Fix

The dummy's plates are driven through an equal resistor from VSS, in the
comparator and quiet-setting benches. TOPD - TOP after reset is now below 1
nV. In the converter the dummy's plates do sit on VSS, so this part of the
reset's injection is the converter's own offset and is held by
offset_no_trim, not by the comparator rows.
