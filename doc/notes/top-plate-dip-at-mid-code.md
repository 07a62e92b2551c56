# The top plate fell below 0.3 V when the mid code met a high input

## Seen

The specification's DAC paragraph keeps the top plate between 0.3 and
1.5 V, and the lock holds it as the rows top_plate_range_low and
top_plate_range_high. The project's row top_plate_low had held the least
top plate at 0 V only (design review P1 had accepted the dip), so the
convert bench's 0.212 V at ss passed. With that row at 0.3 V, `signoff sim
signoff/bankcapsar.toml convert --corner ss --at vin=1.199414` missed it:
least TOP 0.212 V, 1.3 ns after the cycle-4 edge, settling at 0.39 V
(transistors, array extracted, every other block from its schematic). The
last `make crossings` (commit 8cc17f0) had given 0.291 V at ff, 1.9 V,
-40 C and 0.262 V at tt with high resistors and capacitors.

A copy of the power bench's deck, the logic as its mapped sky130_fd_sc_hd
netlist on transistors driving the core's pins, made to convert 1.199414 V
as the first conversion after reset (VIN held at 0 V through reset), gave
0.187 V at ss and 0.249 V at tt.

## Cause

At the cycle-4 edge every bottom-plate driver leaves the open state at
once. With a high input the fifteen DN plates fell from VIN to VREFN
through the DN nmos (0.5/0.15, 2.1 kOhm at ss), and the tap unit to tap 0
through its TAP switch, while the sixteen UP plates, already at VIN, had
to hold at VREF through a pmos of 1/0.15 (13.5 kOhm at ss, Vsg 1.2 V) that
its skewed inverter (pull-down l = 1 um) turned on late. The UP plates followed TOP down, to about 0.8 V, and TOP undershot
its settled value by 0.18 V.

TOP moves monotonically to the mid code's level when the plates that hold
have about the resistance of the plates that move and turn on with them:
with equal R and C on both sides, TOP's response to the step is a single
pole. A high input needs strong, early UP switches; a low input (0 V,
the UP plates rise) needs strong, early DN switches, or TOP overshoots
toward 1.5 V.

In the mapped logic the decoder's UP outputs reach the drivers about
0.2 ns after its DN and TAP outputs at ss, which deepened the dip; the
convert bench's bridges switch all three together.

## Fix

The UP pmos and the DN nmos now have about equal resistance at ss (UP
4/0.15, 3.5 kOhm; DN 0.6/0.3, 2.5 kOhm, switch_ron), and each turns on
through its own skewed local inverter: the UP pmos gate through an
inverter whose pull-down is l = 0.5 um, the DN nmos gate through two
inverters, the second with a pull-up of l = 0.5 um. Both switches turn off
fast and on late, and the DN switch's extra stage absorbs the logic's
later UP outputs. In a deck of one driver with 40 fF on B and 200 ps edges,
the charge that passes from VREF straight into VREFN at a unit's UP-to-DN
edge is 0.28 fC at ss and 0.14 fC at ff (0.48 and 0.10 fC before), and none
at its DN-to-UP edge, against 57 fC that charges the plate. Both gate
drivers sit between VDD and VREFN, so the DN gate is at VREFN when off, as
the UP gate is when on.

Figures with the fix (transistors, array extracted, every other block
from its schematic):

- CI run of eebfd58: least TOP 0.353 V (ss, 1.199414 V), greatest 1.415 V
  (ff, 0.000586 V) over the 48 conversions, every code exact; settle at ss
  MSB step 2.44 ns (8.02 ns before), mid code 1.93 ns (5.73), hand-over
  20.45 ns (20.34), mid tap 23.88 ns (23.78); bounce 0.243 to 0.329 LSB at
  ss and 0.409 LSB at ff (0.210 to 0.314 and 0.409 before); supply current
  109.6 uA (109.4).
- `make crossings` at commit d4c56e9: least TOP 0.384 V (tt, resistors and
  capacitors high), greatest 1.446 V (ss, 1.7 V, 125 C).
- the mapped-logic copy of the power bench's deck, whole conversion of
  1.199414 V: least TOP 0.355 V at ss and 0.401 V at tt, code 1023 at both.

The drivers' 128 new devices make each converter deck about 29 % longer
(116 s against 90 s for the convert deck at tt, 0.55957 V, three decks at
once, 16,462 against 16,360 Newton iterations).

## Tried

The table below gives each driver tried, in copies of the convert deck
(d_cosim logic, 1.05 us) and of the mapped-logic deck (1.1 us), each run
by ngspice through the first decisions of the first conversion after reset
(transistors, array extracted). Least TOP is at ss, 1.199414 V; greatest
TOP at ff and at ss, 1.7 V, 125 C, 0.000586 V. An empty cell was not run.

| Driver | Least, bench (V) | Least, mapped (V) | Greatest at ff (V) | Greatest at ss, 1.7 V, 125 C (V) |
|---|---|---|---|---|
| as built: UP 1/0.15, pull-down l = 1; DN 0.5/0.15 from the logic | 0.212 | 0.187 | 1.406 | |
| DN 0.5/1, the rest as built | 0.338 | | 1.413 | |
| UP 4/0.15, pull-down l = 0.15 | 0.317 | | | |
| UP 4/0.15, pull-down l = 0.5; DN 0.5/0.5 | 0.381 | 0.335 | 1.449 | |
| as above, DN through two inverters, pull-up l = 0.5 | 0.384 | 0.387 | 1.452 | |
| two inverters, DN 0.5/0.15 | 0.338 | 0.334 | 1.415 | |
| two inverters, DN 0.5/0.3 | 0.370 | 0.369 | 1.422 | 1.460 |
| two inverters, DN 0.6/0.3 (kept) | 0.353 | 0.355 | 1.415 | 1.446 |

The kept sizes leave about 50 mV to each end of the range at its worst
condition.
