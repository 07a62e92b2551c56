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
| R1 | The 4-cycle test frame had no room for bottom-plate sampling | testmode bench, rows testmode_flip (codes 0, 31, 32, 511, 512, 1023, every corner) and offset_no_trim (code 1, 20 seeds, tt); the bench also prints smp_lead_ns, the least time in any frame from SMP falling to LCLK rising | met (CI `signoff run` of 3963046 (the same figures as that of 2ad06ac), schematic): testmode_flip worst 0.375 LSB (ff, code 512) of 18 runs; offset_no_trim worst 5 LSB of 20 seeds (at most 8); smp_lead_ns least 105.5 ns |
| R2 | VREF's DC load through 20 Ohm made a gain error | codes_16dc at ff includes 1.199414 V; testmode_flip at ff includes code 1023 | met (CI `signoff run` of 3963046, schematic): 1.199414 V converts to 1023 at ff (0 LSB, as all 48 conversions); testmode at ff, code 1023: flip error 0.125 LSB |
| R3 | The power figure was neither positive nor whole | tests/test_post.py: the delivered-current reader on a known resistor load in ngspice (1.8 V, 18 kOhm: 100 uA, sign and factor), and on written tables; the power bench prints each pin and their sum, i_analog_ua (the logic runs in d_cosim and draws nothing, so supply_current stays on signoff/pending) | the 27 Python tests pass in CI; power bench at tt (CI `signoff run` of 3963046, schematic): i_analog_ua 72.4 uA (VDD 39.4, VREFR 32.6, VREF 0.41, VCM 0.00 uA); supply_current not measured in CI, on signoff/pending; one scratch run with the logic as its mapped netlist in transistors gave 78.7 uA at tt in 33 min (design note "The mapped logic drew no current and made no conversion") |
| R4 | The half cycle was over-budgeted and the benches hid it | settle bench (MSB step 512 to 768, tap 0 to tap 31) at ss, rows settle_msb (35 ns) and settle_tap31 (30 ns); every converter bench delays the logic's controls by 20 ns and LCLK by 0.5 ns (C2) | met (CI `signoff run` of 3963046, schematic): settle_msb 6.71 ns (at most 35), settle_tap31 11.71 ns (at most 30), at ss |
| R5 | Standard-Vt switches have no overdrive at mid-rail and near tap 31 | switch_ron bench: each switch's resistance swept over 0 to 1.2 V at ss (1.7 V, -40 C), rows ron_sample, ron_tap, ron_mux, ron_top, ron_up, ron_dn | met (CI `signoff run` of 3963046, schematic), kOhm at ss: sample 11.07, up 13.48, dn 2.13, tap 6.65, mux 6.65 (limits 84, 84, 84, 42, 42), top 1.87 (6.6) |
| R6 | Reset left the bottom plates floating | the logic holds SMP_TOP and SMP closed in reset (rtl/sar_seq.sv); the convert bench's first conversion after reset is of the far end of the range (1.2 V below mid-scale, 0 V above), so codes_16dc at ss for 0.000586 and 1.199414 V runs the case; the bench prints first_error_lsb, that first conversion's error | met (CI `signoff run` of 3963046, schematic): the first conversion after reset is exact (first_error_lsb 0) for 0.000586 and 1.199414 V, and for all 48 runs, at every corner |
| R7 | The offset budget counted the input pair as the whole comparator | offset_no_trim (20 seeds, testmode at code 1); a comparator offset bench over the same seeds is not built yet | offset_no_trim met (CI `signoff run` of 3963046, schematic): worst 5 LSB of 20 seeds, at most 8; the comparator offset bench is not built |
| R8 | The CI cost did not add up | the CI log's run time of each bench, recorded in the README | CI took 27 min 41 s on 8 cores (commit 3963046; 31 min 43 s for 2ad06ac); each bench's runs and times are in the README, section Sign-off. The testmode bench was cut from 31 to 23 frames to fit (design note "The testmode bench's 31 frames did not fit CI's time") |
| R9 | The DNL stretch row could not be resolved by 64 hits a code | the code-density tests and the model bench | not built yet (signoff/pending: model) |
| R10 | The SNDR estimate was optimistic | sndr_model at ss, both temperatures, 20 seeds | not built yet (signoff/pending: model) |
| C1 | No transistor bench made the converter acquire a changed input in its sampling window | the convert bench converts the far end of the range first, steps VIN to {vin} at cycle 15.5 of that frame, and judges the second DOUT: codes_16dc at every corner and convert_typical | held for the plan; fixed in the convert bench. Met (CI `signoff run` of 3963046, schematic): all 48 conversions of codes_16dc (16 inputs, 3 corners) give the ideal code after a full-scale step acquired in cycles 0 to 3.5 |
| C2 | A 15 ns delay on every logic output also delayed LCLK, giving the DAC time that silicon won't | benches/logic/sar_logic_timed.sv delays SMP_TOP, SMP, UP, DN, TAP, TSEL, DOUT, DONE and CMP_OUT by 20 ns and LCLK by 0.5 ns, so the DAC and preamp get 42.5 ns from a control edge to LCLK, the silicon figure; the flow's SDC constraint (control outputs within 20 ns) is written into the pending description of the flow | held for the plan; fixed in the benches (20 ns controls, LCLK 0.5 ns); every converter row above ran with it (CI `signoff run` of 3963046, schematic). The SDC rule waits for the flow (signoff/pending: openroad_flow) |

## Other finds

- Preamp recovery from a large overdrive. The plan gives the preamp 5 ns of
  the half cycle. Scratch runs of the preamp alone after a 0.55 V step (the
  worst first-decision overdrive) at the three corners found its outputs not
  yet within 1 % of their final value 5 ns after the step at any corner;
  these runs are not part of CI and were not repeated here. What CI runs:
  the comparator bench puts a 0.1 LSB decision right after each 0.55 V one,
  with the input step 42.5 ns before LCLK (row comparator_decisions: 0 wrong
  decisions at tt, ss and ff), and every converter row above runs the
  preamp in its 42.5 ns window. The budget line of 5 ns stays open for the
  corners issue: the preamp's share is to be measured, not assumed.
- Top switch off at ss. With its gate at VDD, the pmos of the top switch
  sees Vsg = -0.2 V when the first decision lifts TOP to 1.5 V at 1.7 V
  (cells/top_switch.spice). The droop of the held top plate at ff, 1.9 V,
  125 C, from a scratch run noted in that cell, is -0.045 LSB over 2 us
  against the plan's 0.25 LSB; not yet a row of the project.
