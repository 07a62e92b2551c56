# The logic in d_cosim ignored a reset held low from time 0

## Seen

A scratch smoke run of netlists/sar_logic_cosim.spice in plain ngspice
(RST_N low from time 0, released at 1.451 us, clock from 1 us), with the
timing wrapper passing RST_N straight to sar_logic. A $display in a scratch
copy of the wrapper showed the outputs still x at 1 ns with RST_N = 0; the
flip-flops took their reset state only at the first rising edge of CLK,
1 us later. d_cosim reports no x here: an output that has never changed keeps
d_cosim's initial 0, so SMP_TOP and SMP read 0 V (switches open) through the
supply ramp instead of closed, which is what design review R6 forbids.

## Cause

Ngspice's Icarus shim writes every input of the top module once when
the simulation starts, before the Verilog processes wait on their events.
A reset that is already 0 then never makes a falling edge for the
`always_ff @(posedge CLK or negedge RST_N)` blocks, and later input values
that equal it are not written again.

## Fix

The bench wrapper (benches/logic/sar_logic_timed.sv) passes RST_N to
sar_logic through a 1 ps continuous assignment, which falls from x to 0 once
the processes wait. Rerun of the smoke deck: the reset state (SMP_TOP, SMP
and TSEL0 high, every other output low) reaches the outputs at 20 ns, and
both conversions give the expected codes (700 and 85). (The wrapper's
outputs now start in that state at time 0: design note "A logic event
during the supply ramp voided a run".) The RTL is
unchanged: in silicon and in an Icarus bench that drives RST_N low after
time 0, the asynchronous reset works as written.
