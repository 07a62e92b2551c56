# Attempt record: the quiet setting at ff, 1.7 V, 125 C, 1 of 3, a 2 um clamp

- Rows: comparator_recovery_quiet and comparator_decisions_quiet of
  crossings/bankcapsar-crossings.toml (preamp output within 0.1 LSB12 by
  167.5 ns after a full-scale decision; no wrong two-cycle decision).
- Made on: commit d19e41d (the circuits of 157fa48), cells/preamp.spice
  changed in a separate worktree.
- Change: the output clamp at half its width:

      XCL1  OUTN  OUTN  OUTP  OUTP  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58
      XCL2  OUTP  OUTP  OUTN  OUTN  sky130_fd_pr__pfet_01v8_lvt  w=2  l=0.35  ad=0.58  as=0.58  pd=4.58  ps=4.58

- Run: `signoff sim crossings/bankcapsar-crossings.toml comp_quiet
  --corner ff_1v7_hot` (transistors, unit array extracted).
- Figures: t_recover_ns 171.98, error_at_lclk_tol 0.772,
  decision_errors 1, preamp_gain 6.99; as built (w = 4) 172.19, 0.942, 1
  and 6.49.
- Outcome: not kept; no change of the rows. The miss is the top switch's
  leak, not the clamp (design note "The quiet setting missed its recovery
  at ff, 1.7 V, 125 C: the top switch's leak").
