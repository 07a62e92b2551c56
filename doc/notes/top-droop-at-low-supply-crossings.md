# The held top plate drooped 4 LSB at the 1.7 V hot crossings

## Seen

`make crossings` at commit ead359f (transistors, with the unit array
extracted) ran the droop bench at every crossing. With the top plate held
at 1.5 V it gave 4.04 LSB over 2 us at ff, 1.7 V, 125 C and 0.57 LSB at ss,
1.7 V, 125 C, against 0.25 LSB. At 0.3 V, and at the other crossings, it
stayed within 0.20 LSB (doc/crossings.md).

## Cause

The top switch's pmos has its gate at VDD when off. With a 1.7 V supply and
the plate at 1.5 V it sees Vsg = -0.2 V, and an operating point of the
pmos alone (w = 10, l = 0.5) at ff, 1.7 V, 125 C gave 2.7 nA out of the
plate. A longer pmos does not help at that gate drive (l = 1 gave 0.23 nA
with 23 kOhm on at ss, 1.7 V, -40 C), and an nmos-only switch (w = 8,
l = 0.3) is 1.8 kOhm at 0.9 V but 17.7 kOhm at 1.0 V at ss, 1.7 V, -40 C,
with too little overdrive to be the top switch alone.

## Fix

None built. The fix is a bootstrapped nmos top switch, without the pmos.
In conversion the top plate reaches at most 1.40 V at a 1.7 V supply
(top_headroom_v of 0.30 V at ff, 1.7 V, 125 C for a 0.000586 V input), and
only for the first decision's cycle, and both far-end conversions are exact
at every crossing. The miss is listed on signoff/pending as
crossing_top_droop.
