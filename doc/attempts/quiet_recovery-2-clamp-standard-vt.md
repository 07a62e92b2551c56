# Attempt record: the quiet setting at ff, 1.7 V, 125 C, 2 of 3, a standard-Vt clamp

- Rows: comparator_recovery_quiet and comparator_decisions_quiet of
  crossings/bankcapsar-crossings.toml (preamp output within 0.1 LSB12 by
  167.5 ns after a full-scale decision; no wrong two-cycle decision).
- Made on: commit d19e41d (the circuits of 157fa48), cells/preamp.spice
  changed in a separate worktree.
- Change: the output clamp as a standard-Vt pmos of the same size:

      XCL1  OUTN  OUTN  OUTP  OUTP  sky130_fd_pr__pfet_01v8  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58
      XCL2  OUTP  OUTP  OUTN  OUTN  sky130_fd_pr__pfet_01v8  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58

- Runs: `signoff sim crossings/bankcapsar-crossings.toml comp_quiet
  --corner ff_1v7_hot`; `signoff sim crossings/bankcapsar-crossings.toml
  droop --corner ff_1v7_hot`; `signoff sim signoff/bankcapsar.toml bounce
  --corner ss --at vin=1.119727 --at fbounce=1.37e6` (transistors, unit
  array extracted).
- Figures: t_recover_ns 171.94, error_at_lclk_tol 0.766,
  decision_errors 1, preamp_gain 8.11; droop 0.050 LSB at 0.3 V and
  3.14 LSB at 1.5 V (4.18 as built); ground bounce at ss, 1.8 V, 125 C,
  1.119727 V, 1.37 MHz 0.260 LSB, every code ideal (0.277 in the CI run of
  157fa48).
- Outcome: not kept; no change of the rows. A copy of the comp_quiet run's
  deck with this clamp and the top switch's pmos left out gave 81.6 ns and
  no wrong decision (design note "The quiet setting missed its recovery at
  ff, 1.7 V, 125 C: the top switch's leak").
