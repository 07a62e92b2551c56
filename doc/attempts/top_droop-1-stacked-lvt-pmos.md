# Attempt record: top_droop, 1 of 3, two LVT pmos in series

- Row: top_droop of crossings/bankcapsar-crossings.toml (held top plate at
  0.3 V and 1.5 V, switch off, droop over 2 us, at most 0.25 LSB).
- Made on: commit 6772ac5, cells/top_switch.spice changed in a copy.
- Change: the nmos kept (LVT, w = 4, l = 0.3); the one LVT pmos (w = 10,
  l = 0.5) replaced by two LVT pmos in series, each w = 50, l = 2, gates on
  RSTB, n-wells on VDD. Operating points of the cell alone at ff, 1.7 V,
  125 C, TOP forced to 1.5 V: 0.11 nA out of the plate, against 2.7 nA as
  built; two w = 20, l = 0.5 devices had left 1.65 nA.
- Runs: `signoff sim crossings/bankcapsar-crossings.toml droop --corner
  ff_1v7_hot,ss_1v7_hot --at vtop=0.3,1.5`; `signoff sim
  signoff/bankcapsar.toml droop --corner ff --at vtop=0.3,1.5`; `signoff sim
  signoff/bankcapsar.toml switch_ron --corner ss`; `signoff sim
  crossings/bankcapsar-crossings.toml switch_ron`; `signoff sim
  signoff/bankcapsar.toml comp_offset --corner tt --samples 20`.
- Figures (transistors, unit array extracted): droop at 0.3 V and 1.5 V
  10.09 and 26.77 LSB at ff, 1.7 V, 125 C, 5.30 and 3.29 LSB at ss, 1.7 V,
  125 C, 9.29 and 4.06 LSB at ff; ron_top 5.43 kOhm at ss, 2.70 kOhm at the
  worst crossing; offset sigma 2.266 mV at tt.
- Outcome: not kept. The 200 um2 of pmos gate kicked the plate from
  0.900 V to 1.114 V when RST fell, so the plate sat near VDD, where the
  pmos conducts.
- Written up in the design note "The held top plate drooped 4 LSB at the
  1.7 V hot crossings".
