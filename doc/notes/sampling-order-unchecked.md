# The logic bench passed bottom plates opened before the top plate

## Seen

A scratch copy of the project with SMP opened one cycle early in
rtl/sar_seq.sv (`smp_open` set at cycle 2 of a normal frame and 1 of a
test frame, in place of 3 and 2) ran `benches/logic/run.sh` with
failures = 0, checks = 3071 and unknown_outputs = 0. SMP then fell half a
cycle before SMP_TOP in every frame, and closed again for the next half
cycle (design review T2).

## Cause

The core model took its sample at the falling edge of SMP_TOP and read
SMP only to tell whether the plates were on VIN at a decision, so it
converted exactly whatever the order of the two edges. The bench checked
DOUT, DONE and CMP_OUT only. In silicon the bottom-plate switches that open
while the top plate is still held leave their input-dependent charge on
TOP.

## Fix

model/adc_core.sv gives an unknown decision (CMP = x) for every decision
of a sample in which SMP fell while SMP_TOP was high, or at the same
instant. The logic bench counts each such fall of SMP as an order error
and a failure, and prints order_errors. The same slip is the planted fault
tests/faults/smp_opens_before_top.patch (fault_logic_order, on
logic_bench). In the scratch copy with the patch, the bench gave
failures = 6151 (order_errors = 3080, unknown_outputs = 10,309,910); with
the bench's order check alone, failures = 3080; with the model alone,
failures = 3071. The clean tree gives failures = 0 and order_errors = 0
(`signoff sim signoff/bankcapsar.toml logic -j 1`).
