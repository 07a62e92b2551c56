# Attempt record: the quiet setting at ff, 1.7 V, 125 C, 3 of 3, a 1 um long clamp

- Rows: comparator_recovery_quiet and comparator_decisions_quiet of
  crossings/bankcapsar-crossings.toml (preamp output within 0.1 LSB12 by
  167.5 ns after a full-scale decision; no wrong two-cycle decision).
- Made on: commit d19e41d (the circuits of 157fa48), cells/preamp.spice
  changed in a separate worktree.
- Change: the LVT clamp at l = 1 um (junction areas as before):

      XCL1  OUTN  OUTN  OUTP  OUTP  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
      XCL2  OUTP  OUTP  OUTN  OUTN  sky130_fd_pr__pfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58

- Runs: `signoff sim crossings/bankcapsar-crossings.toml comp_quiet
  --corner ff_1v7_hot`; `signoff sim crossings/bankcapsar-crossings.toml
  droop --corner ff_1v7_hot` (transistors, unit array extracted).
- Figures: t_recover_ns 171.89 (the best of the three), error_at_lclk_tol
  0.715, decision_errors 1, preamp_gain 8.01; droop 0.054 LSB at 0.3 V and
  3.08 LSB at 1.5 V.
- Outcome: not kept; no change of the rows (design note "The quiet setting
  missed its recovery at ff, 1.7 V, 125 C: the top switch's leak").
