# The held top plate drooped 4 LSB at the 1.7 V hot crossings

## Seen

`make crossings` at commit ead359f (transistors, with the unit array
extracted) ran the droop bench at every crossing. With the top plate held
at 1.5 V it gave 4.04 LSB over 2 us at ff, 1.7 V, 125 C and 0.57 LSB at ss,
1.7 V, 125 C, against 0.25 LSB. At 0.3 V, and at the other crossings, it
stayed within 0.20 LSB (doc/crossings.md).

At commit 6772ac5 the same figures came again. `signoff sim
crossings/bankcapsar-crossings.toml droop --corner ff_1v7_hot,ss_1v7_hot
--at vtop=0.3,1.5` gave 0.054 and 4.036 LSB at ff, 1.7 V, 125 C and 0.039
and 0.566 LSB at ss, 1.7 V, 125 C (0.3 V, then 1.5 V). `signoff sim
signoff/bankcapsar.toml droop --corner ff --at vtop=0.3,1.5` gave 0.053 and
0.197 LSB. Every figure in this note is from transistors, with the unit
array extracted and the other blocks from their schematics.

## Cause

The top switch's pmos has its gate at VDD when off. With a 1.7 V supply and
the plate at 1.5 V it sees Vsg = -0.2 V, and an operating point of the
pmos alone (w = 10, l = 0.5) at ff, 1.7 V, 125 C gave 2.7 nA out of the
plate. A longer pmos does not help at that gate drive (l = 1 gave 0.23 nA
with 23 kOhm on at ss, 1.7 V, -40 C), and an nmos-only switch (w = 8,
l = 0.3) is 1.8 kOhm at 0.9 V but 17.7 kOhm at 1.0 V at ss, 1.7 V, -40 C,
with too little overdrive to be the top switch alone.

The leak allowed is small. An operating point of the nmos alone (w = 4,
l = 0.3) with TOP at 1.5 V gave 47 pA, nearly all of it drain junction. With
that nmos as the whole switch the plate droops 0.083 LSB per 2 us at ff,
1.7 V, 125 C (a copy of that run's deck with the pmos left out, read from
400 ns on). About 0.56 nA out of the plate is thus 1 LSB, and the
switch may leak about 0.13 nA in all.

At ss, 1.7 V, 125 C most of the 0.57 LSB is not leakage. The bench reads
the plate first at 320 ns, 20 ns after the bottom-plate step, and the
preamp (whose INN is the plate, stepped to 1.5 V against 0.9 V on INP)
is still settling then and draws charge from the plate. The run's deck was
copied with v(top) also read at 330 ns and 400 ns (plain ngspice on the
copy gives 0.564 LSB where signoff gives 0.566 LSB). Of the droop, 0.34 LSB
falls between 320 and 330 ns, and the rate after 400 ns is 0.17 LSB per
2 us. In further copies, with the pmos left out of the switch the figure is
still 0.49 LSB, and it is 0.060 LSB once the preamp and latch are also left
out. At ff, 1.9 V, 125 C the same split gives 0.11 LSB in the first 10 ns
and 0.08 LSB per 2 us after 400 ns. So the 1.5 V point at ss, 1.7 V, 125 C
stays near 0.5 LSB whatever the switch does, unless some current into the
plate happens to offset the settling.

## Fix

None holds, and the cell is unchanged. Three changes of cells/top_switch.spice
were tried. Each was judged by these runs at commit 6772ac5 with the cell
changed:

    signoff sim crossings/bankcapsar-crossings.toml droop --corner ff_1v7_hot,ss_1v7_hot --at vtop=0.3,1.5
    signoff sim signoff/bankcapsar.toml droop --corner ff --at vtop=0.3,1.5
    signoff sim signoff/bankcapsar.toml switch_ron --corner ss
    signoff sim crossings/bankcapsar-crossings.toml switch_ron
    signoff sim signoff/bankcapsar.toml comp_offset --corner tt --samples 20

The table below gives their figures against those of the unchanged cell.
The droop columns give the plate at 0.3 V and then at 1.5 V, against
0.25 LSB; ron_top is at most 6.6 kOhm and the offset sigma at most 2.3 mV.

| Cell | Droop, ff, 1.7 V, 125 C (LSB) | Droop, ss, 1.7 V, 125 C (LSB) | Droop, ff (LSB) | ron_top, ss (kOhm) | ron_top, worst crossing (kOhm) | Offset sigma, tt (mV) |
|---|---|---|---|---|---|---|
| unchanged | 0.054, 4.036 | 0.039, 0.566 | 0.053, 0.197 | 3.03 | 1.70 | 2.077 |
| 1, stacked LVT pmos | 10.09, 26.77 | 5.30, 3.29 | 9.29, 4.06 | 5.43 | 2.70 | 2.266 |
| 2, standard-Vt pmos | 0.223, 0.202 | 0.164, 0.245 | 0.222, 0.105 | 21.9 | 1.04 | 2.322 |
| 3, bootstrapped nmos | 0.080, 0.101 | 0.059, 0.492 | 0.081, 0.202 | 861861 | 1316 | no value |

Attempt 1 kept the nmos and put two LVT pmos in series, each w = 50,
l = 2. Operating points of the cell alone at ff, 1.7 V, 125 C with TOP
forced to 1.5 V had shown that the stack alone does little (with two w = 20,
l = 0.5 devices the cell leaks 1.65 nA against 2.7 nA, at the same
3.0 kOhm), so the length went to 2 um, where the cell leaked 0.11 nA. That is 200 um2
of pmos gate, and its channel charge kicked the plate from 0.900 V to
1.114 V when RST fell (read from a copy of the ff, 1.7 V, 125 C, 1.5 V run).
The plate then sat at VDD instead of 1.5 V, where the pmos conducts, and
the droop grew to 27 LSB. A pmos long enough to stop leaking carries more
charge than the plate can take.

Attempt 2 used a standard-Vt pmos (pfet_01v8, w = 40, l = 0.25) beside a
wider LVT nmos (w = 16, l = 0.3). The droop is within 0.25 LSB at all six
points, but at ss, 1.7 V, 125 C only because the junctions now feed the
plate (0.15 LSB up after 400 ns) against the 0.34 LSB that the preamp's
settling takes in the first 10 ns. The switch resistance at ss, 1.7 V,
-40 C is 21.9 kOhm between 1.0 and 1.2 V, where the standard-Vt pmos has
too little gate drive and the nmos 0.5 to 0.7 V. With a w = 10, l = 0.15
standard-Vt pmos the cell leaks 2.4 nA, as with the LVT one. The offset
sigma is 2.32 mV.

Attempt 3 dropped the pmos. The LVT nmos (w = 4, l = 0.3) has its gate
bootstrapped by a 128 fF MIM capacitor (8 x 8 um), charged to VDD while
RST is low and stacked on VCM while RST is high, with a cascoded pull-down
on the gate and the capacitor's pmos switches in a well tied to its top
node. It mends the leak. The plate droops 0.101 LSB at ff, 1.7 V, 125 C,
and the rate after 400 ns at ss, 1.7 V, 125 C is 0.060 LSB per 2 us. It
fails for three reasons. The switch resistance bench is a DC sweep, in
which the bootstrapped gate has no level, and its operating point leaves
the switch off (862 MOhm at ss). The benches and the converter hold RST
high from power-up (R6), so the capacitor is never charged before the
first hold. In a copy of comp_offset's seed-2 run at tt the gate reached
only 1.46 V, the plates stood at 0.858 V and 0.883 V at 249 ns, and that
seed found no flip within 25 mV. The 1.5 V point at ss, 1.7 V, 125 C stays
at 0.49 LSB, 0.36 LSB of it in the first 10 ns. The boosted state is not
reached by any of these benches, so the stress on its devices at 1.9 V was
not simulated.

The miss stays listed on signoff/pending as
bankcapsar-crossings:spec:top_droop, and each attempt has a record under
doc/attempts/ that the row names as out of reach. Of the
three, attempt 3 gives the least leakage (0.101 LSB at ff, 1.7 V, 125 C,
1.5 V). It would need a resistance bench in transient and a precharge of
the capacitor during reset before it can be judged.

## After the comparator work

`make crossings` at commit 5a8533065018, with the comparator's larger
preamp pair and its quiet-setting switches, gave 1.74 LSB at ff, 1.7 V,
125 C (from 4.04), 0.15 LSB at ss, 1.7 V, 125 C (from 0.57), and new misses
of 0.44 LSB at ff, 1.9 V, -40 C and 0.38 LSB at tt with high resistors and
capacitors (0.003 and 0.19 before); 0.11 LSB at the locked ff corner in the
full run of the same commit. Copies of the 1.5 V runs with TOP written out,
referred to VIN through 0.81, split each figure at 20 ns after the bench's
first reading (340 ns):

| Crossing | Bench figure (LSB) | 320 to 340 ns (LSB) | 340 ns to 2.32 us (LSB) |
|---|---|---|---|
| ff_1v7_hot | 1.74 | 0.012 | 1.642 |
| ss_1v7_hot | 0.15 | 0.055 | 0.100 |
| ff_1v9_cold | 0.44 | 0.43 | 0.012 |
| tt_rc_high | 0.38 | 0.381 | 0.004 |

At the hot 1.7 V crossing the figure is the pmos leak. At the cold and
typical crossings it is charge that the preamp, with its larger pair still
settling after the bottom-plate step, draws from the plate in the first
20 ns of the bench's window (design review P13). The bench is unchanged: its
figure overstates the leak and eases no row. The row stays on
signoff/pending with these figures.
