# A second d_cosim instance stopped ngspice

## Seen

A scratch deck with two d_cosim instances on Icarus (simulation
"ivlng"), each running its own small compiled module (a divide-by-2 and a
divide-by-4 counter on one clock), ended with a segmentation fault in
ngspice-45 before the transient began. The log printed "This VVP simulation
has already run and can not be reused" twice. The same deck with the first
instance alone ran to its end.

## Cause

The Icarus shim loads libvvp into the ngspice process with dlopen, and
every d_cosim instance gets the same library handle. libvvp keeps one
simulation a process, so the second instance's start finds the first one
already running. This was read in the shim's own source in the ngspice
repository (its functions Cosim_setup and run_vvp).

## Fix

The testmode bench's tester (benches/logic/vin_search.sv) is
instantiated inside the bench timing wrapper, so the logic and the tester
share one compiled model and one d_cosim instance. Its 14-bit word leaves
through its own dac_bridge (netlists/sar_logic_cosim.spice). The convert,
ripple and power benches carry the tester too, but leave its word unused and
hold TEST_EN low, so it never changes there.
