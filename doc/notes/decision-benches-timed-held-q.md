# The decision benches timed Q, which holds through a repeated decision

## Seen

The first run of comp_quiet with same-sign pairs added to its decisions
(signoff sim at ss) was voided: "the measure rq, rb found nothing, and other
figures rest on it".

## Cause

Both decision benches took the resolve time from Q and QB crossing half the
supply after LCLK rose, and judged each decision on Q and QB alone. The SR
latch behind the StrongARM holds Q when a decision repeats the last one, so
in the second decision of a same-sign pair Q and QB never cross. For the
same reason, a decision judged on Q alone is counted right when the
StrongARM does not decide at all in that cycle.

## Fix

The resolve time counts only the 0.1 LSB decisions that move Q, the same
six as before, so its figure is unchanged (comparator 0.641 ns at tt,
comp_quiet 3.925 ns at ss). Each decision is judged on Q and QB and also on
the set and reset pulses (sb, rb) that the StrongARM gives the SR latch,
1 ns before LCLK falls. Rerun (signoff sim, tt, ss, ff): decision_errors 0
on both benches, all 14 decisions right on both judgements in dumps at ss
(comp_quiet) and ff (comparator).
