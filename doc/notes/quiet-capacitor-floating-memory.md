# The idle quiet capacitor gave the 10-bit comparator a memory at ff

## Seen

With the quiet switches in place, the comparator bench (10-bit setting,
`signoff sim signoff/bankcapsar.toml comparator --corner ff`) gave 1 wrong
decision: the first 0.1 LSB decision after the first full-scale one. The
input had settled (TOPD - TOP at -81 uV for -87 uV), but the preamp's output
was +0.45 mV where the settled value is -0.8 mV. At tt and ss the same
decision was right.

## Cause

With NR low the quiet capacitor's plates floated between the off switches.
At 125 C and the fast corner the 48 um pmos leaks with its gate at VDD, by
an amount set by the output levels of the last decisions, so the charge on
the floating plates followed the decision history and coupled back to the
outputs through the switches' capacitance.

## Fix

Two 1 um nmos hold both plates at VSS while NR is low, so the idle switches
load the outputs with a fixed capacitance only. The same bench at ff then
gave 0 errors.
