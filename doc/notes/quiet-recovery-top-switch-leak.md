# The quiet setting missed its recovery at ff, 1.7 V, 125 C: the top switch's leak

## Seen

`make crossings` on the circuits of commit 157fa48 (doc/crossings.md;
transistors, the unit array extracted, every other block from its
schematic) gave at ff, 1.7 V, 125 C comparator_recovery_quiet = 172.2 ns
(limit 167.5), comparator_error_at_lclk_quiet = 0.942 (limit 1) and one
wrong decision in comparator_decisions_quiet. The same rows gave 84.1 ns,
0.435 and no wrong decision there at commit af48ded, before the preamp's
output clamp, and stay met at the other four crossings and in CI (tt, ss,
ff). The held top plate's droop at 1.5 V rose at the same crossing from
1.74 to 4.18 LSB over 2 us (top_droop, already on signoff/pending).

## Cause

The top switch's LVT pmos leaks the top plate towards VCM when the plate
stands high at a 1.7 V supply (design note "The held top plate drooped
4 LSB at the 1.7 V hot crossings"). In comp_quiet the full-scale decision
holds TOP about 0.45 V above VCM for one two-cycle decision, 250 ns.

A copy of the run's deck, with TOPD - TOP and the preamp's output written
out (plain ngspice on the copy; the clamp here a standard-Vt pmos, which
gave the same rows as the LVT one, below), shows it. During the
full-scale decision TOPD - TOP drifts by +13.6 uV from 60 to 240 ns after
the step, and after the step back to 0.1 LSB12 it settles at +38.6 uV and
+11.8 uV where the calibration gave -/+21.85 uV: the decision of the
last pair (0.1 LSB12 after full scale of the same sign) is then wrong. The
same copy with the top switch's pmos left out gave 81.6 ns, an error at
LCLK of 0.003 tolerances and no wrong decision, and TOPD - TOP settled at
exactly +21.86 and -21.85 uV. The leak is the whole of the miss.

The clamp did not make the leak; it stopped hiding it. Without the clamp,
in a copy with both clamp devices left out, the conducting input device
is in triode during the full-scale decision, its output still rises by
0.4 mV over the 180 ns, and through the device's gate-drain capacitance
that pulls TOP up by about as much as the leak pulls it down: TOPD - TOP
drifted by -16.0 uV where it drifts +13.6 uV with the clamp, and the rows
were met (83.5 ns, 0.439, no wrong decision) though the plate leaked
alike. The droop bench, whose plate is held at 1.5 V against the same
preamp, gave 4.04 LSB at this crossing before the comparator work, 1.74 LSB
after it (the larger pair, no clamp) and 4.18 LSB with the clamp, which
fits the same masking; its deck was not copied to split the figure.

## Fix

None holds, and the clamp stays. Each attempt below is a change of the
preamp's clamp, judged by `signoff sim crossings/bankcapsar-crossings.toml
comp_quiet --corner ff_1v7_hot` (and the droop bench at the same crossing
where given):

| Clamp | comparator_recovery_quiet (ns) | error at LCLK | wrong decisions | preamp_gain | droop at 1.5 V (LSB) |
|---|---|---|---|---|---|
| LVT, w = 4, l = 0.35 (as built) | 172.19 | 0.942 | 1 | 6.49 | 4.18 |
| 1, LVT, w = 2, l = 0.35 | 171.98 | 0.772 | 1 | 6.99 | not run |
| 2, standard-Vt, w = 4, l = 0.35 | 171.94 | 0.766 | 1 | 8.11 | 3.14 |
| 3, LVT, w = 4, l = 1 | 171.89 | 0.715 | 1 | 8.01 | 3.08 |
| none (for the cause only) | 83.51 | 0.435 | 0 | 8.11 | not run |

The LVT clamp at l = 0.35 also leaks between the outputs near balance at
ff, 125 C, which lowers the quiet setting's gain there from 8.11 to 6.49;
attempts 2 and 3 restore it and lower the droop to about 3.1 LSB, but no
clamp changes the leak of the top plate. Attempt 2 also kept the ground
bounce at ss, 1.8 V, 125 C, 1.119727 V and 1.37 MHz at 0.260 LSB (0.277 as
built, CI run of 157fa48); the other four bounce runs and the comparator's
offset and noise rows were not run with it. It mends no row, so the clamp
stays as CI judged it, and attempt 2 is left to the 12-bit mode, whose
quiet setting it serves. Taking the clamp out meets the rows only by the masking above, and
gives back the 1.67 LSB of ground bounce that the clamp removed (design
note "VSS reached the top plates by many paths", attempt 7). The top
switch itself was tried three times for the droop (two pmos in series, a
standard-Vt pmos, a bootstrapped nmos), and none holds every row.

The rows stand on signoff/pending with these figures, and each attempt has
a record under doc/attempts/ that both rows name as out of reach. They matter only at
the 1.7 V hot crossing and only in the quiet setting, which the converter
ties off in the 10-bit mode; the 12-bit mode, which uses it, meets the same
leak over each two-cycle decision.
