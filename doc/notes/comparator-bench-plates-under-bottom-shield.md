# The bottom shield slowed the comparator bench's plate drive

## Seen

After the metal1 bottom shield on VREFN went under the drawn array,
`signoff sim signoff/bankcapsar.toml comparator --corner ss` gave
decision_errors = 2 and t_resolve_ns = 250.9: the 0.1 LSB decisions right
after the full-scale ones of the other sign (the second and fifth) kept the
sign of the full-scale step. In a copy of that run's deck, 0.8 ns before
the second decision's LCLK the plates' node stood 94 uV short of its
0.600117 V, and TOPD - TOP was +38 uV where -92 uV was intended. The same
deck with the array as extracted before the shield (and the same preamp)
made no wrong decision.

## Cause

The bench drives the 32 bottom plates through one 10 kOhm, sized to settle
the DAC's 0.6 V step to 0.1 LSB in 35 ns, the DAC's share of the half
cycle. The shield adds 6 to 9 fF from each bottom plate and lead to VREFN,
the bench's ground. Read from the plates' node 5 ns after the step back
from full scale, the time constant was 3.7 ns before the shield (0.445 V of
0.6 V) and 4.7 ns with it (0.395 V): 0.1 LSB then takes 40 ns, which with
the preamp's own delay does not fit the 42 ns to LCLK. The comparator
followed the input it was given.

## Fix

8.2 kOhm under both arrays in comparator.sp and comp_quiet.sp: 3.9 ns at ss
(0.436 V 5 ns after the step), 0.1 LSB in 33 ns, the bench's stated budget
again. The same copy gave no wrong decision and t_resolve_ns = 0.97, as
before the shield. The converter's own drivers settle each plate alone:
settle_msb moved from 7.62 to 8.02 ns with the shield (limit 35 ns).
