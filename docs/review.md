# bankcapsar: review table

The findings of the design review of the plan (R1 to R10, "bankcapsar:
design review of the plan"), and the cases of the issue "Cases from a
second review of the plan" (C1, C2), each with the test or run that answers
it in this project and its result now. Results name their run: `signoff run`
is the CI run of signoff/bankcapsar.toml, `signoff sim` a single design run.
Every figure here is from the schematic (transistors, estimated wire loads):
no block is drawn yet.

| # | Finding | Test or run | Result now |
|---|---|---|---|
| R1 | The 4-cycle test frame had no room for bottom-plate sampling | testmode bench, rows testmode_flip (codes 0, 31, 32, 511, 512, 1023, every corner) and offset_no_trim (code 1, 20 seeds, tt); the bench also prints smp_lead_ns, the least time in any frame from SMP falling to LCLK rising | RESULT_R1 |
| R2 | VREF's DC load through 20 Ohm made a gain error | codes_16dc at ff includes 1.199414 V; testmode_flip at ff includes code 1023 | RESULT_R2 |
| R3 | The power figure was neither positive nor whole | tests/test_post.py: the delivered-current reader on a known resistor load in ngspice (1.8 V, 18 kOhm: 100 uA, sign and factor), and on written tables; the power bench prints each pin and their sum, i_analog_ua (the logic runs in d_cosim and draws nothing, so supply_current stays on signoff/pending) | RESULT_R3 |
| R4 | The half cycle was over-budgeted and the benches hid it | settle bench (MSB step 512 to 768, tap 0 to tap 31) at ss, rows settle_msb (35 ns) and settle_tap31 (30 ns); every converter bench delays the logic's controls by 20 ns and LCLK by 0.5 ns (C2) | RESULT_R4 |
| R5 | Standard-Vt switches have no overdrive at mid-rail and near tap 31 | switch_ron bench: each switch's resistance swept over 0 to 1.2 V at ss (1.7 V, -40 C), rows ron_sample, ron_tap, ron_mux, ron_top, ron_up, ron_dn | RESULT_R5 |
| R6 | Reset left the bottom plates floating | the logic holds SMP_TOP and SMP closed in reset (rtl/sar_seq.sv); the convert bench's first conversion after reset is of the far end of the range (1.2 V below mid-scale, 0 V above), so codes_16dc at ss for 0.000586 and 1.199414 V runs the case; the bench prints first_error_lsb, that first conversion's error | RESULT_R6 |
| R7 | The offset budget counted the input pair as the whole comparator | offset_no_trim (20 seeds, testmode at code 1); a comparator offset bench over the same seeds is not built yet | RESULT_R7 |
| R8 | The CI cost did not add up | the CI log's run time of each bench, recorded in the README | RESULT_R8 |
| R9 | The DNL stretch row could not be resolved by 64 hits a code | the code-density tests and the model bench | not built yet (signoff/pending: model) |
| R10 | The SNDR estimate was optimistic | sndr_model at ss, both temperatures, 20 seeds | not built yet (signoff/pending: model) |
| C1 | No transistor bench made the converter acquire a changed input in its sampling window | the convert bench converts the far end of the range first, steps VIN to {vin} at cycle 15.5 of that frame, and judges the second DOUT: codes_16dc at every corner and convert_typical | RESULT_C1 |
| C2 | A 15 ns delay on every logic output also delayed LCLK, giving the DAC time that silicon won't | benches/logic/sar_logic_timed.sv delays SMP_TOP, SMP, UP, DN, TAP, TSEL, DOUT, DONE and CMP_OUT by 20 ns and LCLK by 0.5 ns, so the DAC and preamp get 42.5 ns from a control edge to LCLK, the silicon figure; the flow's SDC constraint (control outputs within 20 ns) is written into the pending description of the flow | RESULT_C2 |
