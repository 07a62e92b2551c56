# The block runs spent their time expanding the netlist

## Seen

In the model bench's block runs at ss, 125 C, one seed, run alone by
ngspice with signoff's settings, the input-drop deck took 4.65 s, the core
deck 4.8 s and the comparator offset deck 7.2 s, while the unit and string
decks took 0.14 and 0.17 s. The model itself takes about 2 s of a model
run. ngspice's `rusage` showed some 2.9 s of each deck that includes
adc_core in "Subckt and Param expansion": the core holds 573 instances of
the kit's FET subcircuits, each expanded with its mismatch parameters.

The offset deck expanded its netlist 14 times: each of its 13 bisection
trials set the plates' step with `alterparam` and `reset`, and a reset
builds the circuit again from the deck.

## Cause

The cost is in reading and expanding the kit's subcircuits, once a deck
and once a reset, not in the simulations.

## Fix

- The input-drop sweep moved into the core deck (benches/blocks/core.sp):
  a DC sweep of VIN with SMP_TOP held high by its own source, then `alter`
  of that source to 0 V and the core's attenuation, operating point and AC
  runs as before. The deck benches/blocks/input.sp is gone. Alone, the two
  runs took 9.5 s and the merged deck takes 4.2 s. Its figures are those of
  the two decks to 8 digits (ss, 125 C, seed 1).
- The offset deck steps the plates through a voltage-controlled source
  whose gain each trial sets with `alter`, which needs no reset, and its
  start-up is shorter (supplies up in 40 ns, the switches open at 120 ns,
  the same 50 ns from the step to the plates' settling and the same
  42.5 ns from the step to LCLK). Alone, 6.2 s became 2.7 s. The offset of
  ss, 125 C, seed 1 moved from 1.562438 mV to 1.562447 mV. `signoff sim
  signoff/bankcapsar.toml comp_offset --corner tt` over its 20 seeds gave
  the same sigma (1.9 mV at VIN); each seed gave the same offset but
  sample 3, one bisection step (7.6 uV) apart.
