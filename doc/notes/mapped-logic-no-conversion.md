# The mapped logic drew no current and made no conversion

## Seen

The power bench of commit b53c29c, which runs the logic as its
Yosys-mapped sky130_fd_sc_hd netlist in transistors (build/logic/
sar_logic_hd.spice), run at tt by `signoff sim signoff/bankcapsar.toml
power --corner tt` with a longer time-out in a scratch copy: it gave no
figure, "expected 5 conversions, found 0". DONE never rose. The first run
also logged "singular matrix: check node up8" and failed gmin and source
stepping at the operating point; with the first cause below fixed, the
second run (25 min) logged no warning, and DONE still stayed below 0.27 V.

## Causes

There were two causes.

1. rtl/hd_spice.py wrote the subcircuit's ports in the order of Yosys's
   JSON netlist and said in its header that this was the declaration
   order. It is not: the JSON gave CLK, UP, RST_N, ..., so the deck's
   RST_N, TEST_EN, FCODE, CMP and every output after them landed on the
   wrong pins, UP's 32 outputs on the deck's inputs.
2. The supply pin came last, the 158th node of the deck's instance line,
   and the deck named its supply net vdd, as the parameter vdd is named.
   ngspice's expansion turned that node into "{vdd}", a net of its own
   apart from the supply, so no cell was powered: an operating point of
   the logic alone gave 0 V on every output and no current from VDD. Scratch
   decks with a one-inverter subcircuit placed the limit: with vdd as the
   98th node the inverter worked, as the 103rd it was not powered. The
   analog core's instance lines name vdd first, and are not affected.

## Fix

Rtl/rtl.mk names sar_logic's ports in their declaration order, and
hd_spice.py writes VDD VSS first, then the ports in that order, failing when
the list does not name every port of the module once. tests/test_hd_spice.py
checks the order on a small netlist whose JSON lists the ports out of order,
in two orders, and the failures. The same operating point with the supply
passed through a net of another name gave SMP_TOP, SMP and TSEL0 at 1.8 V
in reset. The rerun of the whole power deck
(that of b53c29c, its supply passed to the logic through a 0 V source on a
net named vddl, with the netlist of the first fix, in a scratch copy of the
configuration): five conversions, i_total_ua = 78.7 uA at tt (VDD 45.6 uA,
VREFR 32.6 uA, VREF 0.44 uA), in 33 min 26 s on one core. That is too long
for CI beside the other benches, so CI's power bench keeps the logic in
d_cosim and supply_current stays on signoff/pending.
