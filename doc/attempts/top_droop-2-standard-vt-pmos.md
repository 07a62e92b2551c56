# Attempt record: top_droop, 2 of 3, a standard-Vt pmos

- Row: top_droop of crossings/bankcapsar-crossings.toml (held top plate at
  0.3 V and 1.5 V, switch off, droop over 2 us, at most 0.25 LSB).
- Made on: commit 6772ac5, cells/top_switch.spice changed in a copy.
- Change: the LVT pmos (w = 10, l = 0.5) replaced by a standard-Vt pmos,
  pfet_01v8, w = 40, l = 0.25, and the LVT nmos widened from w = 4 to
  w = 16 (l = 0.3).
- Runs: the five of attempt 1 (droop at ff_1v7_hot and ss_1v7_hot and at
  ff, switch_ron at ss and at the crossings, comp_offset at tt over 20
  samples).
- Figures (transistors, unit array extracted): droop at 0.3 V and 1.5 V
  0.223 and 0.202 LSB at ff, 1.7 V, 125 C, 0.164 and 0.245 LSB at ss,
  1.7 V, 125 C, 0.222 and 0.105 LSB at ff; ron_top 21.9 kOhm at ss (limit
  6.6), 1.04 kOhm at the worst crossing; offset sigma 2.322 mV at tt.
- Outcome: not kept. Between 1.0 and 1.2 V at ss, 1.7 V, -40 C the
  standard-Vt pmos has too little gate drive and the nmos 0.5 to 0.7 V, so
  ron_top misses; at ss, 1.7 V, 125 C the droop is met only because the
  larger junctions feed the plate against the preamp's settling charge.
- Written up in the design note "The held top plate drooped 4 LSB at the
  1.7 V hot crossings".
