# VSS reached the top plates by many paths: the ground-bounce budget and its fix

## Seen

The ground-bounce bench moves the IP's VSS, with its substrate, VDD and
the logic, 50 mVpp against the ground of VIN, VREF, VREFR and VCM, and
prints the change of TOPD - TOP at each decision from the quiet frame,
referred to VIN. On the circuit before this fix every run missed both rows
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

The budget's four candidates, and the paths that the bench showed after
them, are built. Each attempt below was kept in the circuit when it
lowered the figure.

- VREFN, a quiet reference ground pin, carries the DN units' low level, the
  dummy's plates, the array's shield, metal5 lines and dummy ring, and a
  metal1 sheet under the whole array; VREFRN returns the string's DC, so
  that VREFN carries only switching charge (R2).
- VDDQ, a quiet supply inside the IP: VDD through 10 kOhm onto 5 pF of pmos
  gate to VREFN (the pmos's channel faces its own n-well on VDDQ). SMP, its
  complement for the 32 sampling pmos gates, and SMP_TOP are redrawn
  between VREFN and VDDQ for the sampling and top switches. Every other
  pmos gate in the drivers and the tap mux is pulled down to VREFN; its
  pull-up stays on VDD.
- Wells: the drivers' and the tap mux's nmos switches in an isolated p-well
  on VREFN, their pmos switches in n-wells on VREF (VREFR in the tap mux),
  the string over a p-well on VREFRN, the top switches' nmos on VREFN and
  pmos on VDDQ, the preamp's input pair in an isolated p-well on VREFN.
- The leads from the array to the drivers, TOP's and TOPD's routes and the
  VREFP bus run over VREFN (estimated wire loads in netlists/adc_core.spice).
- An output clamp on the preamp: two pmos, each in an n-well on its source,
  across OUTP and OUTN, 4 um by 0.35 um.

Two paths were found by the bench, not by the budget. At a large trial the
conducting input device of the preamp went into triode (its output 1.4 V
below VDD), and its gate-drain capacitance, about half its gate, tied its
plate to an output that follows VDD: the first decisions at 1.12 V in moved
by up to 1.67 LSB at 1.37 MHz, every later one by 0.14 LSB or less. The
clamp keeps the device in saturation. While sampling, VSS reached TOP and
TOPD alike through the preamp's pair (its gate-to-body capacitance and the
tail), and the VCM node carried it; the VIN net follows TOP through the
array while TOPD's plates sit on VREFN, so the sampled charge kept the
difference. An .ac run of the sampling state (ss, 125 C, at 97.17 MHz; the
sampled error estimated as the change of (TOP - VIN) - (TOPD - VREFN), in
LSB for 25 mV of VSS) gave 0.91 LSB with the attempts up to the clamp, 0.66
with the decap's channel off the substrate (an nmos decap had its channel
over the substrate: VREFN moved 1.9 % of VSS through 20 Ohm), 0.37 with the
array's substrate capacitance moved onto VREFN, and 0.21 with the pair's
p-well on VREFN; without the preamp it was 0.105.

The attempts, in order. Each figure is disturbance_lsb at ss, 1.8 V, 125 C,
0.600586 V and 97.17 MHz, with other runs where they were made. Attempts 1
to 11 are scratch runs: the bench's deck without its step marks, run by
ngspice on a sign-off run's header (ss, 1.8 V, 125 C, or ff, 1.9 V, 125 C)
and the extracted array, the attenuation taken from the MSB step (it reads
0 to 6 % above the string decisions' that the bench now uses). Attempts 12
and 13 are the bench itself.

| # | Change, added to those above it | 0.600586 V, 97.17 MHz (codes) | Other runs |
|---|---|---|---|
| 0 | none (the runs above) | 19.24 (520, 499, 519) | 1.37 MHz 32.57; ff 22.75 |
| 1 | VREFN and VREFRN | 4.53 (514, 516, 507) | 1.37 MHz 1.10 (512, 513, 512); ff 6.11 (515, 516, 506) |
| 2 | the drivers' pmos gates pulled down to VREFN | 3.80 (513, 514, 509) | |
| 3 | the drivers' switches in wells on VREFN and VREF | 2.12 (513, 513, 510) | |
| 4 | the string's and tap mux's wells; leads, routes and VREFP over VREFN | 1.39 (512, 513, 511) | 1.37 MHz 0.85 |
| 5 | VDDQ (then 40 kOhm, nmos decap) for SMP's buffer and the sampling pmos gates; then for the UP and TAP pmos gates | 1.20; 1.16 | |
| 6 | the top switches on VDDQ and VREFN | 0.95 | 1.37 MHz 0.86; 1.119727 V 0.77 and 1.67 at 1.37 MHz; ff 1.35 |
| 7 | as in the core: VDDQ through 10 kOhm | 0.975 | 1.119727 V, 1.37 MHz 1.67; ff 1.38 |
| 8 | nmos clamp, 1 um by 0.15 um, body on VSS | 1.12 | 1.37 MHz 0.77; 1.119727 V 0.72, and 0.25 at 1.37 MHz |
| 9 | pmos clamp, 1 um by 0.35 um, each on its own n-well | 0.93 | 1.37 MHz 0.44; 1.119727 V, 1.37 MHz 0.26 |
| 10 | pmos decap, the pair's p-well on VREFN, the array's substrate capacitance moved onto VREFN in the netlist | 0.465 | 1.37 MHz 0.476; 1.119727 V 0.204; ff 0.443 |
| 11 | clamp 2 um; 4 um | 0.378; 0.295 | 1.37 MHz 0.356; 0.233 |
| 12 | the drawn metal1 shield in place of attempt 10's hand edit (the bench, at commit 8ea378c) | 0.332 | 1.37 MHz 0.246; 1.119727 V 0.241, and 0.273 at 1.37 MHz; ff 0.365 |
| 13 | one SMPB buffer in the core for the 32 sampling pmos gates, the UP and TAP pull-ups back on VDD (design note "The quiet wells slowed every converter deck"; the bench, at commit f656f5c) | 0.314 | 1.37 MHz 0.243; 1.119727 V 0.210, and 0.277 at 1.37 MHz; ff 0.409 |

Tried and not kept, at attempt 6: the pair's p-well on VREFN alone (1.00,
and 0.91 at 1.37 MHz: the tail then still carried VSS); at attempt 9: the
preamp's tail switched off while sampling (0.88 and 0.45), which moves the
common level of TOP and TOPD at every frame. Two diagnostics at attempt 6,
which no product would have: the preamp's loads on a supply that stands
still gave 0.56 at 1.37 MHz, and VDD standing still (VSS alone moving) 0.70
and 0.52.

The circuit as built, in the CI run of commit 157fa48 (`signoff run
signoff/bankcapsar.toml`, schematic, array extracted with its shield):

| Corner, input, tone | Codes, quiet and disturbed | code_error_lsb | disturbance_lsb | attenuation |
|---|---|---|---|---|
| ss, 1.8 V, 125 C, 0.600586 V, 1.37 MHz | 512; 512, 512, 512 | 0 | 0.243 | 0.7990 |
| ss, 1.8 V, 125 C, 0.600586 V, 97.17 MHz | 512; 512, 512, 512 | 0 | 0.314 | 0.7990 |
| ss, 1.8 V, 125 C, 1.119727 V, 1.37 MHz | 955; 955, 955, 955 | 0 | 0.277 | 0.7991 |
| ss, 1.8 V, 125 C, 1.119727 V, 97.17 MHz | 955; 955, 955, 955 | 0 | 0.210 | 0.7991 |
| ff, 1.9 V, 125 C, 0.600586 V, 97.17 MHz | 512; 512, 512, 512 | 0 | 0.409 | 0.7580 |

The five runs took 111 to 152 s each, 10.6 core-minutes in all, with seven
other runs beside each.

What is left is the sampled part at 97.17 MHz (0.1 to 0.3 LSB, alike over
a frame's decisions) and a larger change at the second decision, where the
trial is large (up to 0.41 LSB at ff, frame 4; 0.24 LSB at 1.37 MHz). One path of the budget stays: the DN and
TAP nmos gates are driven by the logic between VSS and VDD, whose overlap
on each plate is estimated at under 1 fF from the devices' widths.
