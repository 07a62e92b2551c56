# The quiet switches' standard pmos left a noise floor at ss, -40 C

## Seen

After the tail went to 5 x 14 uA, the noise run of the quiet setting
(`signoff sim signoff/bankcapsar.toml comp_noise --corner ss --at temp=-40`)
gave 0.351 LSB12 against 0.35, with the preamp's part at 77 uV; at 125 C it
was 0.307. A scratch breakdown of the output noise put more than half of it
above 100 MHz, far past the setting's 12 MHz band.

## Cause

The capacitor between the outputs is reached through the transmission gates,
and past the band the pair's noise current flows through their resistance
onto the outputs' own capacitance. The quiet setting's outputs sit near 1.0
V at ss, -40 C, where the standard pmos (48/0.15) has 1.0 V of Vsg against a
threshold near 0.8 V: 8.1 kOhm, against 0.34 kOhm at 125 C. The nmos beside
it is off at that level.

## Fix

The pmos are pfet_01v8_lvt, 48/0.35: 0.30 kOhm at 1.0 V at ss, -40 C and
0.26 kOhm at 125 C. The same noise run gives 0.188 LSB12 at -40 C and 0.288
at 125 C (scratch runs of the committed deck).
