# The held top plate drooped 0.40 LSB at the fast corner

## Seen

The first run of the droop bench (benches/droop.sp, `signoff sim
signoff/bankcapsar.toml droop --corner ff --at vtop=0.3,1.5`, schematic)
gave 0.054 LSB with the top plate held at 0.32 V and 0.405 LSB with it held
at 1.48 V, against the 0.25 LSB allowed over one conversion. The earlier
estimate in the top switch's cell (0.045 LSB) had been taken with the plate
at 0.62, 0.90 and 1.19 V only.

## Cause

Operating points of each off device at ff, 1.9 V, 125 C, with TOP forced to
1.5 V and VCM at 0.9 V, gave 225 pA out of TOP through the LVT pmos
(w = 10, l = 0.35) and 47 pA through the junctions of the LVT nmos; the
arrays and the preamp's gate drew nothing measurable. The pmos sees
Vsg = -0.4 V from the top plate's side (gate at VDD, TOP 0.4 V below it),
and the kit's LVT pmos at l = 0.35 is the bin with the lowest threshold.
The same device at l = 0.5 leaks 2.4 pA there.

## Fix

The top switch's pmos is now w = 10, l = 0.5 (7.4 kOhm alone at ss, 1.7 V,
-40 C, against 2.7 kOhm before) and its nmos w = 4, l = 0.3 (4.1 kOhm,
against 6.1 kOhm at l = 0.15, the other bin). The switch resistance bench
at ss gives ron_top = 3.03 kOhm (limit 6.6 kOhm), and the droop bench gives
0.057 LSB at 0.32 V and 0.167 LSB at 1.48 V (schematic). A larger switch
would lower the resistance further but adds junction leakage, which is now
most of what is left.
