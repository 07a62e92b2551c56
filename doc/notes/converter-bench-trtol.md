# A looser truncation-error setting gave wrong decisions in the testmode bench

## Seen

XSPICE sets trtol to 1 for the whole circuit when the netlist holds an A
device, so the converter decks, with the logic in d_cosim, take short steps
everywhere. With `set xtrtol=7` and a 3 ns greatest step in the convert,
testmode and ripple decks, the convert runs took half the time and gave the
same codes (the top plate's least level moved by at most 11 mV). The
testmode runs at ss with mismatch did not hold: `signoff sim
signoff/bankcapsar.toml testmode --corner ss --at code=1` over 20 seeds gave
sample 14's flip 7.8125 LSB from ideal where the deck as it stands gives
0.1875 LSB, and its decisions were not monotonic in VIN: the comparator
decided 1 at 3 to 6.75 LSB below the transition, with 3.7 to 7 mV between
TOP and TOPD at LCLK.

## Cause

Not traced to the step: the 3.7 to 7 mV between TOP and TOPD at LCLK, where
the decision is a fraction of an LSB (0.15 mV an eighth), points to the
floating top plates' charge, which a looser truncation error lets drift
while they are held, the mechanism of design note "Floating top plates
drifted in the comparator bench" at a looser reltol. Why the convert runs
kept their codes was not traced.

## Fix

None in the design. The converter decks keep trtol at XSPICE's 1 and the
1 ns greatest step; the time was found elsewhere (design notes "The block
runs spent their time expanding the netlist" and "The nine-frame input
search missed the testmode bench's time").
