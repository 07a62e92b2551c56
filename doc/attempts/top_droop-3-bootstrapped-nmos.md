# Attempt record: top_droop, 3 of 3, a bootstrapped nmos with no pmos

- Row: top_droop of crossings/bankcapsar-crossings.toml (held top plate at
  0.3 V and 1.5 V, switch off, droop over 2 us, at most 0.25 LSB).
- Made on: commit 6772ac5, cells/top_switch.spice changed in a copy.
- Change: the pmos left out; the LVT nmos (w = 4, l = 0.3) has its gate
  bootstrapped by a 128 fF MIM capacitor (8 um by 8 um), charged to VDD
  while RST is low and stacked on VCM while RST is high, with a cascoded
  pull-down on the gate and the capacitor's pmos switches in a well tied
  to its top node.
- Runs: the five of attempt 1.
- Figures (transistors, unit array extracted): droop at 0.3 V and 1.5 V
  0.080 and 0.101 LSB at ff, 1.7 V, 125 C, 0.059 and 0.492 LSB at ss,
  1.7 V, 125 C, 0.081 and 0.202 LSB at ff; ron_top 861861 kOhm at ss and
  1316 kOhm at the worst crossing; comp_offset gave no value.
- Outcome: not kept. It mends the leak, but the resistance bench is a DC
  sweep in which the bootstrapped gate has no level, and the benches and the
  converter hold RST high from power-up, so the capacitor is never charged
  before the first hold (in a copy of comp_offset's seed-2 run at tt the
  gate reached 1.46 V and that seed found no flip within 25 mV).
- Written up in the design note "The held top plate drooped 4 LSB at the
  1.7 V hot crossings".
