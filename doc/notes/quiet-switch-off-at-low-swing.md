# The quiet capacitor's pmos switches opened on a full-scale swing

## Seen

The first quiet-setting bench run at ss (comp_quiet, -40 C) recovered in 156
ns against 167.5. After the plates' step the output error fell to 0.24 V in
20 ns, then stayed between 0.24 and 0.12 V for 40 ns before it decayed with
the 14 ns time constant of the band.

## Cause

The capacitor between the outputs was switched by a pmos on each side. In a
full-scale decision the low output sits near 0.35 V, below the pmos's
threshold, so that side opened and the capacitor hung from the other output
with the charge of the last level; it rejoined only as the output rose.

## Fix

Each switch is a transmission gate (a 48 um pmos and a 6 um nmos), which
conducts over the whole swing. The same bench then gave 135 ns at ss with
the sizes of that cut.
