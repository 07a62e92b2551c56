# VSS reaches the top plates by many paths: the ground-bounce budget

## Seen

The ground-bounce bench moves the IP's VSS, with its substrate, VDD and
the logic, 50 mVpp against the ground of VIN, VREF, VREFR and VCM, and
prints the change of TOPD - TOP at each decision from the quiet frame,
referred to VIN. On the circuit as it stands every run misses both rows
(disturbance at most 0.5 LSB, codes within 2 LSB) by far. The five runs
were `signoff sim signoff/bankcapsar.toml bounce` at the rows' conditions,
one at a time, on the schematic with the array extracted. The table below
gives them, with the budget of the next section for the first two
decisions.

| Corner, input, tone | Codes, quiet and disturbed | code_error_lsb | disturbance_lsb, worst at | attenuation | Budget | Run time |
|---|---|---|---|---|---|---|
| ss, 1.8 V, 125 C, 0.600586 V, 1.37 MHz | 512; 496, 524, 527 | 16 | 32.57, frame 4, decision 3 | 0.7956 | 33.7 to 39.3 | 99.8 s |
| ss, 1.8 V, 125 C, 0.600586 V, 97.17 MHz | 512; 520, 499, 519 | 13 | 19.24, frame 4, decision 2 | 0.7956 | 19.7 to 25.6 | 91.0 s |
| ss, 1.8 V, 125 C, 1.119727 V, 1.37 MHz | 955; 944, 956, 975 | 20 | 36.43, frame 2, decision 3 | 0.8436 | 33.7 to 39.3 | 102.6 s |
| ss, 1.8 V, 125 C, 1.119727 V, 97.17 MHz | 955; 958, 945, 963 | 10 | 21.21, frame 2, decision 7 | 0.8436 | 19.7 to 25.6 | 108.1 s |
| ff, 1.9 V, 125 C, 0.600586 V, 97.17 MHz | 512; 520, 497, 519 | 15 | 22.75, frame 4, decision 2 | 0.7416 | 22.7 to 28.6 | 104.9 s |

The budget's first figure is for the first decision and its second for the
second decision, where eight units instead of sixteen stand on VSS. The run
times are the wall times of each `signoff sim` command with one run (about
1 s of it is the extraction and set-up), with runs of other work on the
machine beside them: 506 s, 8.4 core-minutes, for the five.

The bench refers each run through the step of TOPD - TOP over the MSB
trial. At 1.119727 V the first decision steers the preamp fully, so that
step gives 0.8436 where the quiet frame's last five decisions give 0.7977
(0.7973 at mid-scale): the two runs at 1.119727 V read about 6 % low.

## Cause

The top plates' charge is frozen when SMP_TOP falls. At a decision each
plate has moved by its couplings to VSS at that moment, less where those
couplings stood at the fall. The dummy's plates hang on VSS while TOP's
units hang on VIN, the references and VSS by the code, so nearly all of
VSS's move reaches TOPD and about half of it TOP.

The table below gives every path at ss, 125 C, 1.8 V and the first decision
at mid-scale (16 units at VREF, 15 at VSS, the tap unit on tap 0), for
25 mV of VSS. The share is the move of the node named (plate, VREFP or VIN
net) over VSS's. A share of 1 on TOP or TOPD is 25 mV, 26.8 LSB at VIN
through 0.796; a unit (40.2 fF of MIM and 1.58 fF of plate-to-top wiring)
is 2.63 % of TOP's 1.59 pF (units 1337, shield 124, route 15, top
switch 7 and preamp 106 fF).

| # | Path | Capacitance from VSS | Node, and its impedance to its source | Share, 1.37 / 97.17 MHz | Move of TOP or TOPD, mV | At VIN, LSB |
|---|---|---|---|---|---|---|
| 1 | DN units' low level: 15 units at the first decision, 7 at the second | 627 fF (293 fF) of units on TOP | each plate on VSS through its DN nmos, 2.96 kOhm on 54 fF (0.16 ns) | 1 / 1 | TOP 9.9 (4.6) | 10.6 (4.9) |
| 2 | String's low level: the tap unit on tap 0 (on tap k, 1 - k/32 of VSS) | 42 fF of unit on TOP | VREFP on VSS through the tap-0 gate, 1.16 kOhm | 1 / 1 | TOP 0.66 | 0.70 |
| 3 | Dummy's plates | 1337 fF of units on TOPD | tied to VSS | 1 / 1 | TOPD 21.0 | 22.6 |
| 4 | Top plates' shields (the array's VSS pin) and the substrate under them | 124 fF on each plate | tied to VSS | 1 / 1 | 1.9 on each | 2.1 on each, cancels |
| 5 | Routes from the arrays to the preamp and top switch (estimated) | 15 fF on each | VSS | 1 / 1 | 0.24 on each | 0.25 on each, cancels |
| 6 | Top switches, off: gates 1.1, nmos junctions 1.8, n-wells 4.3 fF | 7.3 fF on each | VSS and VDD | 1 / 1 | 0.11 on each | 0.12 on each, cancels |
| 7 | Preamp inputs: the pair's body and the tail on VSS | 106 fF on each, to the tail | the tail, alike on both sides | alike | alike | cancels |
| 8 | UP plates' junctions and leads: devices 5.4 fF (gates 1.35, nmos junctions 1.12, n-wells 2.94), leads 6.3 fF; 16 plates (29 at 1.119727 V) | 11.7 fF a plate, and 2.4 to 5.4 fF to the plates beside it | each plate on VREF through its UP pmos, 7.3 kOhm on 54 fF (0.40 ns) | 0.0007 / 0.051 | TOP 0.01 / 0.53 (0.97) | 0.01 / 0.57 (1.04) |
| 9 | String's and tap mux's capacitance: the tap unit on the mid-string tap, the string's ends taken as quiet | VREFP 188 fF (31 off gates and TAP switches at 4.9 fF, two on at 3.0 fF, 30 fF of bus); string 164 fF (5.1 fF a segment) | VREFP through a 2.0 kOhm gate from the tap's 14.6 kOhm; the string 58 kOhm end to end | 0.04 / 0.90 | TOP 0.02 / 0.59 | 0.03 / 0.63 |
| 10 | Sampling switches' gate drive (SMPB from an inverter on VSS, SMP from the logic on VSS) and junctions, and the plates' leads, while sampling | 535 fF on the VIN net: gates 150, nmos junctions 62, n-wells 122, leads 202 | VIN net: 10 kOhm and 0.5 pF to the references' ground, 1.34 pF of units to TOP | 0.045 / 0.54 | in row 12 | in row 12 |
| 11 | Top switches' gates while sampling (SMP_TOP and its complement) | 31 fF on each | each plate at VCM through 1.15 kOhm and the shared 1 kOhm of VCM | alike, but TOP and TOPD differ behind them | in row 12 | in row 12 |
| 12 | Sampled error of TOPD - TOP: rows 3 to 6, 10 and 11 at SMP_TOP's fall, with the VIN net, TOP, TOPD and the VCM node solved together | TOPD 1.51 pF, TOP 0.17 pF to VSS | as rows 10 and 11 (TOPD 3.5 ns) | TOPD 0.03 / 0.90, TOP 0.016 / 0.58 | 20.9 / 7.3 in TOPD - TOP | 22.4 / 7.8 |

Rows 1 to 9 act at the decision and row 12 at the fall of SMP_TOP, so
their magnitudes add in the worst case. At 1.37 MHz the top plates are held
at VCM while sampling (3.5 ns against a period of 730 ns), and the decisions
come 0.26 to 1.8 periods after the fall: the dummy's plates then act on the
difference of VSS between the two moments, which row 12 carries as 0.84 of
VSS. At 97.17 MHz TOPD follows VSS while it is sampled, and what row 12
keeps is mostly the VIN net's move behind TOP's units. The budget for
TOPD - TOP at the first decision is row 3 less rows 1 and 2, 11.3 LSB,
plus the magnitudes of row 8 (0.57 LSB at 97.17 MHz) and row 12: 33.7 LSB
at 1.37 MHz and 19.7 LSB at 97.17 MHz. At the second decision row 1 holds 7 units, which gives 39.3 and
25.6 LSB. At ff, 1.9 V, 125 C (MIM 29.3 fF, attenuation 0.742) the same
budget gives 22.7 and 28.6 LSB at 97.17 MHz. Each run's figure lies in
the budget's range or up to 3 % below it. The worst decision is the second
or third in four runs, where fewest units stand on VSS, and the seventh in
one.

The figures come from these sources. The array's capacitances are the
extracted ones of a run's cells.spice: TOP to VSS 122.6 fF and to the
substrate 1.0 fF; each plate to TOP 1.58 fF, to VSS 2.9 to 3.8 fF (3.2 on
average) and to the substrate 0.8 to 2.0 fF (1.1). The routes (15 fF on
each top plate, 2 fF on each plate, 30 fF on VREFP) are the estimated wire
loads of netlists/adc_core.spice. The devices' capacitances come from
scratch .ac runs with the kit's models at ss, 125 C, 1.8 V (ff, 125 C,
1.9 V), each node held by a source and every terminal and gate level tied
to VSS or VDD moved by a 1 V source, the groups moved one at a time. The
preamp finger's 26.6 fF is its cgg from an operating point. The string's
5.1 fF a segment is the poly capacitance of the kit's res_high_po model.
The resistances are scratch operating points at the same conditions: the
UP pmos gives 7.3 kOhm there, against the 13.5 kOhm of the ron_up row at
ss, -40 C, 1.7 V. The sampling network (row 12) is a lumped four-node
solve, and every other row is first order, each path alone.

## Fix

None in the circuit yet. The table below gives, from the same budget, what
each candidate removes, taken in turn, at ss at both tones and at ff at
97.17 MHz. Each figure is the sum of magnitudes at the worst input (29 UP
plates) with the string's taps at mid-string.

| Fix, added to those above it | What it removes | ss, 1.37 MHz | ss, 97.17 MHz | ff, 97.17 MHz |
|---|---|---|---|---|
| none (first decision, 16 UP plates) | | 33.7 | 19.7 | 22.7 |
| a quiet VREFN for the DN units, the dummy's plates and the shields, with the string's foot on its own return | rows 1 to 4, and the dummy's share of row 12 | 1.06 | 6.65 | 7.73 |
| the sampling switches' gate drive from the quiet ground | 150 fF of the VIN net's 535 fF | 0.78 | 5.82 | 6.09 |
| the driver's nmos in an isolated p-well on the quiet ground | 62 fF of the VIN net, 1.1 fF a plate | 0.66 | 5.31 | 5.62 |
| shields under the leads | 202 fF of the VIN net, 6.3 fF a plate | 0.27 | 3.23 | 3.06 |

VREFN alone removes all but about 1 LSB at the slow tone, where the VIN net
(row 10) is the rest. At the fast tone, after all four, the budget at ss
still holds the n-wells of the sampling and TAP pmos on the VIN net
(122 fF, 1.3 LSB: VDD moves with VSS in this bench), the top switches'
gates while sampling (1.0 LSB, since TOPD then sits on quiet plates and TOP
on the VIN net), the routes (0.5 LSB), the tap unit through VREFP's
junctions and the string's poly over the substrate (0.6 LSB) and the UP
plates' n-wells and gates (0.4 LSB).
By this budget the 0.5 LSB row is met at 1.37 MHz but not at 97.17 MHz
with these four fixes. The bench's figures after each change are the judge.
