# The bench's time step adds to the logic delays

## Seen

The scratch smoke deck of netlists/sar_logic_cosim.spice measured
SMP_TOP, UP and DONE at 20.32 ns and LCLK at 0.82 ns after the clock's
vdd/2 crossing with `tran 1n`, but 20.145 ns and 0.645 ns with `tran 0.05n`.
The wrapper delays are 20 ns and 0.5 ns; the bridges add 0.12 ns (10 ps
adc_bridge, 10 ps d_cosim, half of the 200 ps dac_bridge edge).

## Cause

An adc_bridge sees its input cross the threshold only at the next
accepted time point, so the clock reaches the logic up to one step late:
up to 0.5 ns later than the crossing for a 1 ns edge sampled at 1 ns steps.
In that run it shifted the rising-edge outputs and LCLK alike (0.175 ns
each), so the DAC's window between a control edge and LCLK was unchanged,
but LCLK came 0.82 ns after CLK instead of about 0.65 ns.

## Fix

None needed for the half-cycle budget (the 20 ns and the window between
the controls and LCLK hold at either step); the netlist's header gives both
figures, and a bench that times LCLK against CLK to better than 0.5 ns needs
a smaller step near the clock edges.
