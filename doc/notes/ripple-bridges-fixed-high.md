# The logic's outputs stayed at 1.8 V under the supply ripple

## Seen

The ripple bench puts 50 mVpp of 1.37 MHz on VDD, but every output of the
logic entered the analog netlist through a dac_bridge whose high level was
the corner's VDD parameter, 1.8 V (netlists/sar_logic_cosim.spice). The
controls of the bottom-plate drivers, the tap mux, the top switches and the
latch clock therefore stayed still while the cells' own supply moved, so no
gate driven by the logic saw the ripple (review finding T9). The bench also
compared the rippled codes only with the quiet ones, so a shift common to
both frames went unseen.

## Cause

A dac_bridge takes its levels from model parameters and has no supply pin.
The netlist had no VDD port, so nothing tied the logic's outputs to the
converter's supply.

## Fix

The logic's subcircuit now has VDD and VSS ports. Its output bridge gives
each level as a share of VDD (0 to 1 V, with the same 200 ps edges), and a
source between the pin and VSS multiplies it by v(VDD, VSS), as the supply
of the logic's cells would. The input bridges keep their fixed threshold at
half the nominal VDD, 12.5 mV from half the rippled supply at most. The
ripple post script also prints each rippled code's distance from the ideal
code of the input.

In `signoff sim signoff/bankcapsar.toml ripple --corner ss -j 1` (ss, 1.8 V,
125 C, transistors with the unit array extracted) DOUT9, high at code 512,
equals v(vdd) in every printed digit through the rippled frames. All eight
codes are 512, the ideal code of 0.600586 V (code_shift_lsb 0,
ideal_distance_lsb 0). The CI run of e779318, with the fixed bridges, also
gave code_shift_lsb 0.
