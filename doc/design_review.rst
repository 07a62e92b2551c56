=========================
bankcapsar: design review
=========================

1 Scope
=======

This table answers every finding of the design reviews of bankcapsar: the
review of the plan (R1 to R10), the second review after the first circuit
(S1 to S4), the two cases of the second review of the plan (C1, C2), the
cases found in the project's own work (P1 to P13), and the third review of
the built specification (T1 to T11 and U2, T10 with the quiet ground; U1,
U3 and U4 are owed with the 12-bit mode), the fourth review of the comparator work (V1 to V3 and V6; V4 is
owed with the 12-bit mode and V5 with a low-power mode), and its review of
the plan of the ground (W1 to W5).
Each row gives the failing case, its severity, the fix or the reason for
none, the test or run that answers it, and its result now. A result names
its run. "CI" is the run of ``.ci/run`` on a clean clone of commit 1e2088e
with an empty HOME (``signoff run`` of signoff/bankcapsar.toml and
signoff/cdac_array.toml, both SIGNOFF PASS, and the four user commands);
the rows of the quiet ground (T10, W1 to W5) name the CI run of 157fa48,
made the same way, in which both were SIGNOFF PASS again. Every transistor
figure below comes from the converter's schematic with the
unit array extracted from its layout (capacitance only), and every model
figure from the real-number model with its parameters from block runs of
that netlist, unless a row says otherwise.

2 Findings
==========

The table below holds one row a finding.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 22 22 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Result now
   * - R1
     - The 4-cycle test frame decided before SMP fell, so every frame gave the
       comparator's offset sign and no flip was found.
     - high
     - 5-cycle test frame on the normal frame's edges (rtl/sar_seq.sv).
     - testmode bench, rows testmode_flip (codes 0, 31, 32, 511, 512, 1023,
       every corner) and smp_before_lclk (least time from SMP falling to LCLK
       rising in any frame).
     - Met in CI. testmode_flip worst 0.1875 LSB (limit 1); smp_lead_ns least
       105.48 ns.
   * - R2
     - VREF's DC load through 20 Ohm gave a gain error of 0.6 LSB at code 1023.
     - medium
     - Two reference pins from one source: VREFR carries the string and bias,
       VREF the drivers' charge only.
     - codes_16dc at ff includes 1.199414 V; testmode_flip at ff includes
       code 1023.
     - Met in CI. 1.199414 V converts to 1023 at ff; testmode at ff, code
       1023, flip error 0.0625 LSB.
   * - R3
     - The power figure was negative and left the logic out.
     - medium
     - Delivered (positive) current of each pin; the power bench runs the
       logic as its Yosys-mapped sky130_fd_sc_hd netlist in transistors.
     - tests/test_post.py reads known loads in ngspice (100, 10, 30 and 2 uA);
       power bench, row supply_current, over one whole frame at tt.
     - Met in CI. i_total_ua 109.3 uA (limit 250); 78.6 uA in the CI run of
       e779318, before T6. The kit's cell netlists
       carry no junction areas, so the logic's share reads low (P8).
   * - R4
     - The half cycle was over-budgeted and the benches hid the logic's delay.
     - high
     - DAC 35 ns (tap path 30 ns) at ss; every d_cosim bench delays the
       controls by 20 ns and LCLK by 0.5 ns (C2).
     - settle bench at ss, rows settle_msb and settle_tap31; the crossings.
     - Met in CI. settle_msb 7.51 ns, settle_tap31 11.91 ns. Worst at the
       crossings 4.53 and 13.13 ns (doc/crossings.md).
   * - R5
     - Standard-Vt switches had no overdrive near 0.9 V and tap 31 at ss,
       1.7 V, -40 C.
     - high
     - LVT devices in every mid-rail switch.
     - switch_ron bench at ss, six rows; the crossings.
     - Met in CI (kOhm at ss): sample 11.07, up 13.48, dn 2.13, tap 6.65,
       mux 6.65, top 3.03. Met at every crossing.
   * - R6
     - Reset left the bottom plates floating, so the first conversion
       started with the top plate kicked.
     - high
     - SMP_TOP and SMP are held closed in reset.
     - The convert bench now judges only the first conversion after reset,
       so every codes_16dc run is this case. The project row
       first_after_reset is dropped because codes_16dc covers it.
     - Met in CI. All 48 conversions give the ideal code.
   * - R7
     - The offset budget counted the input pair as the whole comparator.
     - medium
     - Whole comparator at most 2.5 mV sigma referred to VIN, through the
       attenuation that the bench measures (T4).
     - comp_offset bench (comparator with its arrays, switches and wire
       loads, bisection to 6 uV), row comparator_offset (sigma of 20 seeds);
       offset_no_trim (20 seeds).
     - Met in CI. Comparator sigma 1.90 mV at VIN (limit 2.5);
       offset_no_trim worst 4.56 LSB (limit 8). Split by variance in
       section 3.
   * - R8
     - The CI cost did not add up.
     - medium
     - The testmode bench searches in 7 frames at code 1 and 5 at every
       other code, the convert bench judges one conversion, the ramps are
       100 ns (P5, C1); one convert run makes both the transistor code and
       the model's, and the transition bench runs its own testmode deck
       (V1; design note "The agree bench repeated the converter's runs, then
       read another bench's").
     - CI's run times, read from the run folders.
     - 106.8 core-minutes in CI over 173 runs (budget 150), the last run
       ending 14.1 min after the spec check began; the whole ``.ci/run``
       took 15.9 min on 8 cores (README, section Run times). 122.7
       core-minutes over 221 runs in the CI run of bb4fd74, when an agree
       bench took the convert bench's conversions, and 179.0
       core-minutes before the cuts of design notes "The agree bench
       repeated the converter's runs, then read another bench's" and "The
       nine-frame input search missed the testmode bench's time", in a
       ``signoff run`` of the same design on the same machine.
   * - R9
     - 64 hits a code could not resolve the DNL stretch row.
     - low
     - 262,144 conversions over -6 to 1030 LSB, about 253 hits a code.
     - The model bench prints hits_per_code; tests/test_linearity.py checks
       the code density on a known ramp, a missing code, a double-width code
       and a truncated file.
     - Met in CI. 253.0 hits a code in all 41 model runs; DNL worst
       0.138 LSB over 20 seeds at ss and both temperatures (stretch limit
       0.3).
   * - R10
     - The SNDR estimate was optimistic.
     - low
     - Estimate corrected to 58.5 dB.
     - sndr_model at ss, both temperatures, 20 seeds.
     - Met in CI. SNDR 58.72 to 60.15 dB (limit 56), with the comparator
       referred through its own attenuation (V6); 58.86 to 60.33 dB in the
       CI run of bb4fd74, before V6, and 57.98 dB in the CI run of e779318,
       before T6.
       The comparator's noise, preamp and latch (.noise estimate), is at
       most 0.230 LSB rms at ss, 125 C, within the 0.25 LSB that the
       estimate assumed.
   * - S1
     - The power run with the logic in transistors would set CI's wall time.
     - medium
     - One frame after a 0.3 us ramp, KLU and a 5 ns step ceiling.
     - supply_current in CI, with the run's end recorded.
     - The power run took 146 s in CI and ended 11.9 min after the spec check
       began.
   * - S2
     - A per-seed split of the offset is not possible, and a per-seed 2-sigma
       row fails by chance.
     - low
     - The comparator row takes the sigma over 20 seeds; offset_no_trim is
       split by variance.
     - comp_offset bench, row comparator_offset.
     - See R7 and section 3.
   * - S3
     - The array's row and a moved-unit fault cannot see placement.
     - medium
     - The row measures each unit's capacitance from its bottom-plate pin to
       TOP on the extracted array; ``make layout`` prints the unit map and the
       INL of a 0.1 % gradient; the layout faults are a missing top-plate via
       and a missing shield.
     - signoff/cdac_array.toml: row unit_spread, faults top_via_missing
       (LVS) and shield_gap (the row).
     - Met in CI. unit_spread 0.0005 % (limit 0.02 %); both faults caught;
       the gradient INL is 0.016 LSB in every direction (``make layout``).
   * - S4
     - (checked, not a fault) The MIM unit sigma.
     - none
     - None needed: 0.12 % a unit.
     - The model bench prints each unit's capacitance a seed.
     - Met in CI. The sigma of the 32 units of a seed is 0.086 to 0.123 %
       over the 20 seeds (extracted array, kit mismatch).
   * - C1
     - No bench made the converter acquire a changed input in its sampling
       window.
     - high
     - VIN is held at the far end of the range through start-up and reset
       and steps to {vin} at the first frame's cycle 0.
     - convert bench, rows codes_16dc and convert_typical.
     - Met in CI. All 48 conversions give the ideal code.
   * - C2
     - A delay on every logic output also delayed LCLK, giving the DAC time
       that silicon will not.
     - medium
     - The bench wrapper delays the controls by 20 ns and LCLK by 0.5 ns.
     - Every d_cosim bench; flow/constraint.sdc holds SMP_TOP, SMP, UP, DN,
       TAP and TSEL to 20 ns after their launching edge and times LCLK's
       path from CLK to 2 ns; the flow bench.
     - Met in CI. Setup slack 0.369 ns and hold slack 0.148 ns at the slow
       and fast corners with a 5 % derate (both on the LCLK path); no
       routing, antenna or unrouted-net violation.
   * - P1
     - Late, weak UP switches let TOP dip to 0.212 V (ss, 1.2 V input),
       under 0.3 V.
     - high
     - UP and DN switches of equal resistance, turned on together.
     - top_plate_low at 0.3 V; the crossings.
     - Met, CI of eebfd58: 0.353 V.
   * - P2
     - The held top plate at 1.5 V drooped 0.40 LSB over 2 us at ff, 1.9 V,
       125 C: the LVT pmos of the top switch at l = 0.35 leaked 225 pA.
     - medium
     - Top switch pmos at l = 0.5 and nmos at l = 0.3 (design note "The held
       top plate drooped 0.40 LSB at the fast corner").
     - droop bench at ff, row top_droop (TOP at 0.3 and 1.5 V).
     - Met in CI. 0.106 LSB at 1.5 V (limit 0.25).
   * - P3
     - The same droop at the crossings with a 1.7 V supply: the pmos sees
       Vsg = -0.2 V with TOP at 1.5 V.
     - medium
     - Not mended after three recorded attempts (design note "The held top
       plate drooped 4 LSB at the 1.7 V hot crossings"): two LVT pmos in
       series, a standard-Vt pmos beside a wider nmos, and a bootstrapped
       nmos with no pmos. The last mends the leak (0.10 LSB at ff, 1.7 V,
       125 C) but its capacitor is never charged while reset holds the
       switch on. In a conversion of the centre of code 1 TOP stands highest
       for the first decision's cycle only: 1.377 V at ff, 1.7 V, 125 C
       (``make crossings`` at 5a85330), and 1.417 V at ss, 1.7 V, 125 C
       before the comparator work (design note "The held top plate's droop
       was not the converter's").
     - ``make crossings``, row top_droop, and the convert at both far ends.
     - Unmet: 4.18 LSB at ff, 1.7 V, 125 C (leakage; 1.74 LSB at commit
       5a85330, before the preamp's output clamp of T10, which stops the
       triode input device from masking the leak, design note "The quiet
       setting missed its recovery at ff, 1.7 V, 125 C: the top switch's
       leak"), and 0.006 to 0.163 LSB at the other four crossings,
       ``make crossings`` on the circuits of commit 157fa48
       (doc/crossings.md); listed on signoff/pending
       (bankcapsar-crossings:spec:top_droop, T8). Both far-end conversions
       are exact at every crossing; along a conversion at ff, 1.7 V, 125 C
       TOP drifts 0.027 LSB.
   * - P4
     - The preamp's recovery from a 0.55 V overdrive takes longer than the
       plan's 5 ns.
     - low
     - None needed: the comparator decides 0.1 LSB right after a full-scale
       decision, with the input step 42.5 ns before LCLK.
     - comparator bench, row comparator_decisions, at tt, ss, ff and the
       crossings.
     - Met in CI and at every crossing: no wrong decision.
   * - P5
     - The testmode bench resolved only 2 LSB outside its 0.25 LSB window and
       cost two thirds of CI's time.
     - medium
     - A bench-only tester in d_cosim searches VIN by halving down to
       1/8 LSB, from +/-8 LSB in 7 frames at code 1 and from +/-2 LSB in 5 at
       every other code (design notes "A second d_cosim instance
       stopped ngspice", "The nine-frame input search missed the testmode
       bench's time").
     - testmode bench; tests/test_post.py on the search's records.
     - Met in CI; see R1 and R7.
   * - P6
     - A 2 ns time step voided a testmode run with the Icarus shim's time
       reversal.
     - low
     - The converter benches keep ``tran 1n`` (design note "A 2 ns time step
       voided a testmode run").
     - Convert and testmode at 1 and 2 ns, compared.
     - Kept at 1 ns; no void in CI.
   * - P7
     - The drawn top plate carries 123 fF to its shield (VREFN, formerly VSS)
       against the 40 fF estimated, so the attenuation fell from about 0.89
       to 0.82.
     - low
     - None needed: the attenuation scales the input and the DAC alike; only
       the input-referred offset and noise grow by 1/a.
     - All converter rows on the extracted array.
     - Met in CI.
   * - P8
     - The kit's sky130_fd_sc_hd cell netlists carry no junction areas, so the
       mapped logic has no junction capacitance and no wire load in the power
       bench.
     - low
     - None: the logic's part of the 109.3 uA is a few uA, and several times
       that stays far under 250 uA.
     - power bench.
     - Noted; not measured.
   * - P9
     - Icarus took the first item of a ``case`` on a string, so the model
       read every parameter line as a unit capacitance.
     - medium
     - The model's parameter reader compares names in an if-else chain
       (design note "The core model read no parameter file in Icarus").
     - logic bench (Icarus) and the model bench (Verilator) read the same
       format; the model stops on a missing or unknown parameter.
     - Met in CI. logic_bench 0 failures in 3071 checks.
   * - P10
     - The core block run found no operating point with TSEL0 tied to the
       supply node, and took 10 s.
     - low
     - TSEL0 has its own source (design note "The core block run found no
       operating point with TSEL0 on the vdd node").
     - model, convert and transition benches.
     - Met in CI. Every block run of the 95 model, convert and transition
       runs ended.
   * - P11
     - Half a period of input delay on FCODE, TEST_EN and RST_N broke the
       falling-edge flip-flop of SMP.
     - medium
     - The quasi-static inputs take a fifth of the period (design note "Half
       a period of input delay broke the falling-edge flip-flop").
     - flow bench.
     - Met in CI. See C2.
   * - P12
     - The DAC controls with only a maximum delay counted as unconstrained
       outputs.
     - low
     - A zero output delay beside the 20 ns limit (design note "The DAC
       controls counted as unconstrained outputs").
     - flow bench.
     - Met in CI. See C2.
   * - P13
     - The droop bench takes its first reading 20 ns after the bottom-plate
       step, while the preamplifier still settles and draws charge from
       the plate: 0.34 of the 0.57 LSB at ss, 1.7 V, 125 C and 0.11 of the
       0.197 LSB at ff fall in the first 10 ns (copies of the bench's runs
       with more readings).
     - low
     - None: the bench's figure counts that charge as droop, which
       overstates the leak and eases no row.
     - droop bench, row top_droop.
     - Open. The figure stays as measured; the leak alone at ss, 1.7 V,
       125 C is about 0.17 LSB per 2 us. With the larger preamp pair of T6
       the settling charge grew: at ff, 1.9 V, -40 C and tt with high
       resistors and capacitors 0.43 and 0.38 LSB fall in the 20 ns after
       the first reading, 0.012 and 0.004 LSB in the 2 us after (copies of
       the crossings' runs), and the row misses there (P3).
   * - T1
     - Two of the four user commands failed on a fresh clone: ``make convert
       VIN=0.6 CORNER=ss TEMP=-40`` stopped in iverilog (make exported TEMP
       to the recipes, and iverilog took it as its temporary folder), and
       ``make convert`` and ``make testmode`` stopped in signoff with no
       build/layout/cdac_array.gds.
     - high
     - TEMP is read from the command line only and unexported, so it never
       reaches a tool; convert and testmode build the logic and model and
       draw the array first; ``make linearity`` and ``make layout`` write
       their pictures under build/, and only ``make datasheet-plots`` writes
       doc/.
     - ``.ci/run``, after ``make test``: the four user commands exactly as
       the specification types them, each checked for the line of its
       figure, and no tracked file changed.
     - Met in CI. ``make convert VIN=0.6 CORNER=ss TEMP=-40`` printed code
       511 (0.6 V is the transition into 512: 1 LSB, limit 2); ``make
       testmode CODE=512 CORNER=ff`` a flip at 0.60022 V (0.1875 LSB);
       ``make layout`` DRC and LVS passing, the unit map and a gradient INL
       of 0.016 LSB; ``make linearity`` (ss, -40 C, no mismatch) DNL
       0.087 LSB, INL 0.070 LSB and SNDR 60.19 dB. No tracked file
       changed.
   * - T2
     - Opening SMP half a cycle before SMP_TOP passed the logic bench: the
       model sampled at SMP_TOP's fall whatever SMP did.
     - high
     - The model gives an unknown decision for every decision of a sample
       in which SMP fell while SMP_TOP was high; the logic bench counts each
       such fall as an order error and a failure (design note "The logic
       bench passed bottom plates opened before the top plate").
     - logic bench, rows logic_bench and logic_bench_checks; the planted
       fault fault_logic_order (SMP opened one cycle early in sar_seq, in a
       copy), which must fail logic_bench.
     - Met in CI: logic_bench 0 failures (order_errors 0), and
       fault_logic_order caught. In a scratch copy with the patch the bench
       gave 6151 failures.
   * - T3
     - logic_bench_checks was counted before the comparison, so it could not
       fall below the loop count.
     - medium
     - A frame counts once its DONE has come and its DOUT (and in test
       frames CMP_OUT) has been compared (design note "The logic bench
       counted checks it had not made").
     - logic bench; a scratch copy with no DONE for codes 0 to 31 gave 32
       failures and 3039 checks.
     - Met in CI: 3071 checks (limit at least 2048).
   * - T4
     - The comparator benches assumed an attenuation of 0.92; the extracted
       array gives about 0.8, so the offset row held 2.54 mV at VIN against
       the budget's 2.5 mV, and the 0.1 LSB decision test was 0.11 LSB.
     - medium
     - Each comparator bench measures its own attenuation in the same run,
       plates to TOPD - TOP at the run's corner, and refers its figures to
       VIN through it (design note "The comparator sees less attenuation than
       the model's TOP"). The preamp's pair went from l = 0.5 to l = 0.8
       (24 um2 a side), with the noise work of T6.
     - comp_offset, row comparator_offset (sigma of 20 seeds at VIN, at most
       2.5 mV); comparator, row comparator_decisions (0.1 LSB at VIN after
       full-scale overdrive) at tt, ss, ff and the crossings.
     - Met in CI. comparator_offset 1.90 mV sigma at VIN over 20 seeds at
       tt (limit 2.5); comparator_decisions no wrong decision at tt, ss and
       ff, with the benches' own attenuation 0.765, 0.786 and 0.742, and none
       at any crossing (doc/crossings.md).
   * - T5
     - At the 16 code centres a model with ideal parameters gave the same
       48 codes as the block-run model, so model_agreement could not see a
       model error below half an LSB.
     - medium
     - transition bench: the noiseless model's transition into the forced
       code, by bisection to 1e-4 LSB, against the transistor test-mode flip
       through the same header and netlist (design note "The model's
       transition into code 512 sat 0.3 LSB low at the fast corner").
     - Row model_transition at codes 1 and 512, every corner, at most
       0.25 LSB.
     - Met in CI. model_transition worst 0.081 LSB (ss, code 1), least
       0.055 LSB (ff, code 1); at every corner and code the model's
       transition lies 0.055 to 0.081 LSB below the transistor flip.
   * - T6
     - The noise run held the StrongARM in reset, so the latch's own noise
       was left out, and the preamp alone gave 0.27 to 0.28 LSB at ss,
       125 C against the noise budget's 0.25 LSB.
     - high
     - The noise deck adds the latch's input noise in its sensing phase,
       divided by the preamp's gain, in quadrature, and prints both parts
       and the sum. The preamp: pair l = 0.8 (from 0.5), loads 20 kOhm a
       side (from 28), tail five legs of 14 uA (from 8), so that gm rises
       at the 10-bit speed (design notes "Band-limiting the
       10-bit preamp broke its recovery", "A slower latch moved the
       converter's test-mode flip at ff").
     - Rows comparator_noise (ss at -40 and 125 C, 20 seeds each) and
       comparator_noise_typical (tt), at most 0.25 LSB; sndr_model.
     - Met in CI. comparator_noise at most 0.230 LSB over the 40 runs at ss
       (0.140 at best); comparator_noise_typical 0.192 LSB. At ss, 125 C,
       no mismatch, the comp_noise bench gives 196.5 uV from the preamp and
       74.7 uV from the latch, 210.2 uV at the comparator, 0.225 LSB at VIN.
       sndr_model at least 58.72 dB (see R10).
   * - T7
     - The settle bench stepped from settled states into tap 31, where the
       string's source resistance is least.
     - medium
     - Three more steps at ss: the cycle-4 mid code onto floating plates,
       the cycle-9 hand-over with TSEL changing on the same edge as a unit's
       UP and TAP, and tap 0 to the mid-string tap 16, judged on the tap
       unit's bottom plate at 3.75 mV. The existing rows keep their
       conditions and thresholds.
     - Rows settle_mid_code (at most 35 ns), settle_handover and
       settle_tap_mid (at most 30 ns) at ss; the crossings.
     - Met in CI. settle_mid_code 5.28 ns, settle_handover 19.06 ns,
       settle_tap_mid 22.41 ns at ss; settle_msb 7.51 ns and settle_tap31
       11.91 ns as before. Worst at the crossings 3.25, 22.47 and 26.12 ns
       (ss, 1.7 V, 125 C; doc/crossings.md).
   * - T8
     - crossing_top_droop, a built row that misses, stood on signoff/pending
       under a key without a colon, and its held state is not the
       converter's.
     - low
     - The key is bankcapsar-crossings:spec:top_droop, the row unchanged.
       post.py convert prints TOP's highest level (top_max_v) and its drift
       over the conversion from its charge-conservation value
       (top_drift_lsb); doc/crossings.md gives both at ff, 1.7 V, 125 C for
       the centre of code 1 (design note "The held top plate's droop was not
       the converter's").
     - ``make crossings`` at commit 5a85330, rows conversion_top_drift and
       conversion_top_high.
     - At ff, 1.7 V, 125 C the conversion's drift is 0.011 LSB and TOP's
       highest level 1.377 V, where the held row gives 1.74 LSB. The held
       row stays on signoff/pending (see P3).
   * - T9
     - The logic's bridges drove a fixed 1.8 V, so no logic-driven gate saw
       the ripple, and rippled codes were compared only with quiet codes.
     - medium
     - The output bridges give each level as a share of VDD, multiplied by
       the rippled supply; post.py ripple prints each rippled code's
       distance from the ideal code (design note "The logic's outputs stayed
       at 1.8 V under the supply ripple").
     - ripple bench at ss, 1.8 V, 125 C, row ripple_code_shift, and its
       ideal_distance_lsb.
     - Met in CI. All eight codes 512, the ideal code: code_shift_lsb 0 and
       ideal_distance_lsb 0.
   * - T10
     - No ground-bounce case: every DN unit, the string's foot, the dummy's
       plates and the top plates' shields sat on VSS, so a VSS move that VIN
       and the references do not share reached TOPD fully and TOP by the
       share of units on VSS.
     - high
     - A quiet reference ground VREFN for the DN units, the dummy's plates,
       the array's shields and a metal1 sheet under it; VREFRN for the
       string's DC; a quiet supply VDDQ (VDD through 10 kOhm onto 5 pF to
       VREFN) for the sampling and top switches, and every other pmos gate
       pulled down to VREFN; the switches' wells on VREFN, VREF, VREFR and
       VDDQ; the
       preamp's pair in a p-well on VREFN and an output clamp (W1; design
       note "VSS reached the top plates by many paths: the ground-bounce
       budget and its fix", with every attempt and its figures).
     - bounce bench, rows bounce_disturbance and bounce_code_error (ss,
       1.8 V, 125 C, 0.600586 and 1.119727 V, both tones),
       bounce_disturbance_ff and bounce_code_error_ff (ff, 125 C,
       0.600586 V, 97.17 MHz).
     - Met in the CI run of 157fa48: disturbance 0.243 and 0.277 LSB at
       1.37 MHz, 0.314 and 0.210 LSB at 97.17 MHz (0.600586 and
       1.119727 V), 0.409 LSB at ff (limit 0.5); every disturbed code at
       the ideal code (limit 2 LSB). On the circuit before the fix: 32.6 and
       36.4, 19.2 and 21.2, 22.8 LSB, codes up to 20 LSB from ideal. At the
       crossings the output clamp no longer lets the triode input device
       mask the top switch's leak at ff, 1.7 V, 125 C: top_droop there went
       from 1.74 to 4.18 LSB and the quiet setting's recovery missed (P3,
       U2; on signoff/pending).
   * - T11
     - The datasheet's DNL and INL plot showed the model without mismatch
       only; the string fault's first lines claimed codes about half an LSB
       wide; model_tb hard-coded VREF, VCM and VDD.
     - low
     - The plot shows the worst-DNL seed of the run at ss beside the model
       without mismatch, each named; the patch says the codes become about
       1.5 LSB wide (DNL about +0.5 LSB); model_tb takes +vdd, +vref and
       +vcm from the run and stops without them.
     - ``make datasheet-plots`` from the CI run's spec folder;
       fault_circuit_model (the string fault) on dnl_model_typical.
     - Done. The fault is caught in CI.
   * - U2
     - The comparator's 12-bit noise did not fit the half cycle: more tail
       current only widens the band.
     - high
     - A quiet setting on an NR pin of the preamp and the latch: 0.41 pF of
       MIM switched between the preamp's outputs (plates held at VSS when
       off), half the load with the same output level, and twice the tail
       current; decisions take two cycles in the 12-bit mode (design notes
       "The idle quiet capacitor gave the 10-bit comparator a memory at ff",
       "The quiet capacitor's pmos switches opened on a full-scale swing",
       "The quiet switches' standard pmos left a noise floor at ss, -40 C").
     - comp_noise bench, row comparator_noise_quiet (latch included, at
       most 0.35 LSB12 at VIN, ss at -40 and 125 C); comp_quiet bench, rows
       comparator_recovery_quiet (to 0.1 LSB12 within 167.5 ns) and
       comparator_decisions_quiet (0.1 LSB12 after full-scale overdrive), at
       tt, ss, ff and the crossings; each setting's current printed.
     - Met in CI. comparator_noise_quiet 0.188 and 0.288 LSB12 at ss, -40
       and 125 C (limit 0.35; at 125 C 57.5 uV from the preamp and 35.3 uV
       from the latch, 67.5 uV at the comparator); comparator_recovery_quiet
       84.9 to 112.1 ns at ff, tt and ss (limit 167.5);
       comparator_decisions_quiet no wrong decision at tt, ss or ff. At the
       crossings, on the circuits of commit 157fa48 with the preamp's output
       clamp (T10), ff, 1.7 V, 125 C misses: 172.2 ns and one wrong
       decision, from the top switch's leak (P3), which the clamp no longer
       masks; three clamps were tried and the rows stand on signoff/pending
       (design note "The quiet setting missed its recovery at ff, 1.7 V,
       125 C: the top switch's leak"). The comparator draws 67.2, 76.8 and
       90.7 uA in the 10-bit setting and 126.5, 144.5 and 167.4 uA in the
       quiet one (ss, tt, ff).
   * - V1
     - The agree and transition benches took the code and the flip from the
       convert and testmode benches' run folders when a key of the run's
       inputs matched (all 48 agree runs in the CI run of bb4fd74), so a
       bench's figure was not made by its own run, and which figure
       model_agreement read depended on which run signoff ended first.
     - high
     - The convert bench is one command bench: the convert deck through the
       run's header and netlist, post.py convert, then the DC block runs and
       the noiseless model at the same input. It prints code, code_model and
       gap_lsb, and model_agreement reads convert.gap_lsb. The agree bench
       and the run keys are gone, and the transition bench runs its own
       testmode deck every time (design note "The agree bench repeated the
       converter's runs, then read another bench's").
     - Rows convert_typical, codes_16dc, model_agreement, top_plate_low and
       top_plate_high from the convert bench; tests/test_blocks.py runs a
       converter deck twice in one folder and checks that each call ran it.
     - Met in CI. model_agreement 0 LSB at all 48 inputs and corners,
       codes_16dc and convert_typical 0 LSB, from 48 convert runs each of
       which holds its own convert deck, block runs and model codes; the
       6 transition runs each ran their own testmode deck (60.7 to 90.8 s).
       Before CI, ``signoff sim signoff/bankcapsar.toml convert`` at tt,
       0.55957 V: code and code_model 477, gap_lsb 0, 27.4 s; at ss and ff, 0.000586
       and 1.199414 V: codes 0 and 1023 from both, gap_lsb 0, top_min_v
       0.18356 V and top_headroom_v 0.30435 V at ss as in CI, 32.0 to
       36.1 s a run. ``make convert VIN=0.6 CORNER=ss TEMP=-40``: code 511,
       code_model 512 (0.6 V is the ideal transition into code 512).
   * - V2
     - comparator_recovery_quiet took the last crossing of the 0.1 LSB12 band
       between the plates' step and LCLK - 0.5 ns, so its figure could never
       exceed its 167.5 ns limit. A slow preamp failed it only by giving no
       figure, and an output that entered the band and drifted out before
       LCLK gave the moment it left.
     - medium
     - comp_quiet prints the output's error 0.5 ns before LCLK in units of
       the 0.1 LSB12 tolerance, the worse of the two full-scale recoveries,
       held at 1 or less by a new row. The time search runs on to 0.5 ns
       before LCLK falls, 229.5 ns from the step, and an output outside the
       band there prints those 229.5 ns. It stops there because the latch's
       reset kicks the output by up to 1.9 tolerances for about 1.2 ns (ss).
     - comp_quiet, rows comparator_recovery_quiet and
       comparator_error_at_lclk_quiet at tt, ss, ff and the crossings;
       scratch copies with the quiet setting's 0.41 pF doubled and
       quadrupled (two and six more MIM units of the same size), at ss.
     - Met in CI. comparator_recovery_quiet 84.9 to 112.1 ns (limit
       167.5), comparator_error_at_lclk_quiet 0.010 to 0.024 (limit 1).
       Before CI, ``signoff sim`` of comp_quiet at commit ad8a87e: recovery 97.8, 112.1
       and 84.9 ns at tt, ss and ff, as before, and error 0.013, 0.010 and
       0.024. At the five crossings recovery 77.4 to 125.5 ns and error at
       most 0.435 (ff, 1.7 V, 125 C, where TOPD - TOP itself settles at
       31.45 uV against the 21.79 uV measured for the same input before the
       overdrive). Twice the capacitance at ss:
       189.3 ns, error 2.87 and 2 wrong decisions (the 0.1 LSB12 ones of the
       other sign right after full scale), all three rows missed; the
       bench before the change gave no figure there ("the measure r1, r4
       found nothing"). Four times: 229.5 ns, error 94.0.
   * - V3
     - comparator.sp and comp_quiet.sp alternated the sign of every decision
       (1 0 1 0 1 0 1 0), so a comparator that toggles, or whose memory
       pushes each decision away from the last, made no error.
     - medium
     - Six decisions follow the eight in both benches, with the signs
       0 1 1 1 0 0: the last 0.1 LSB input held for a second decision, full
       scale, 0.1 LSB of the same sign, held again, full scale of the other
       sign and 0.1 LSB of its sign, so that both kinds of same-sign pair
       come in both signs. Q holds through a repeated decision, so each
       decision is also judged on the StrongARM's set and reset pulses, and
       the resolve time counts only the decisions that move Q (design note
       "The decision benches timed Q, which holds through a repeated
       decision").
     - comparator, row comparator_decisions, and comp_quiet, row
       comparator_decisions_quiet, at tt, ss, ff and the crossings.
     - Met in CI. comparator_decisions and comparator_decisions_quiet: no
       wrong decision at tt, ss or ff. Before CI, ``signoff sim`` of
       comparator and comp_quiet at commit ad8a87e: no wrong decision in the 14 of either bench at tt, ss, ff or any of the
       five crossings. One ngspice run at tt took 22.5 s (comparator, 16.6
       to 17.9 s at a787f85) and 5.1 to 5.2 s (comp_quiet, 3.9 to 4.0 s).
   * - V6
     - The model referred the comparator's offset and noise to VIN through
       TOP's attenuation (0.815 tt, 0.833 ss), where the comparator decides
       on TOP - TOPD (0.765, 0.786), so its code-density and sine figures
       carried the comparator about 6 % low at VIN.
     - medium
     - The parameter file carries a_cmp, the offset run's attenuation from
       the plates to TOP - TOPD, and the model decides in volts at VIN:
       (V(TOPD) - V(TOP)) / a_top - vos / a_cmp + vn_rms / a_cmp N(0, 1) > 0,
       with kT/C and charge sharing as before. A missing a_cmp, or one
       outside 0 to 1, stops the model (design note "The comparator sees
       less attenuation than the model's TOP").
     - sndr_model and comparator_noise (model bench at ss, -40 and 125 C, 20
       seeds each); dnl_model_typical; model_transition;
       tests/test_transition_bench.py moves the built model's transition by
       vos / a_cmp.
     - Met in CI, with the same figures as the run before it:
       sndr_model 58.716 to 60.146 dB (limit 56), comparator_noise 0.140
       to 0.230 LSB, dnl_model_typical 0.087 LSB, model_transition worst
       0.081 LSB. Before CI, ``signoff sim signoff/bankcapsar.toml model
       --corner ss --at temp=-40,125 --samples 20``: sndr_model worst 58.716 dB (125 C,
       sample 2; 58.716 to 60.146 dB) against 58.864 dB (125 C, sample 9;
       58.864 to 60.329 dB) on the same seeds before; comparator_noise
       0.140 to 0.230 LSB, unchanged. dnl_model_typical 0.087 LSB at tt.
       model_transition at ss 0.081 LSB (code 1) and 0.079 LSB (code 512),
       against 0.080 and 0.078 LSB before.

   * - W1
     - VREFN alone does not make VSS reach both top plates alike: while
       sampling, the switches' gate drive and junctions put VSS on the VIN
       net, and while deciding the UP plates' junctions hang from the UP
       pmos; the dummy sees neither.
     - high
     - A hand budget of every path at both tones (design note "VSS reached
       the top plates by many paths"), then the fixes of T10 in turn: the
       pmos gates pulled to VREFN, the switches' wells on quiet nets, the
       leads and the array over VREFN, VDDQ for the sampling and top
       switches. The bench found two more paths: the preamp's conducting
       input device in triode at a large trial (the clamp), and the pair
       and the VDDQ decap's channel carrying VSS while sampling (the pair's
       p-well on VREFN, a pmos decap).
     - bounce bench, five runs (T10); a .ac run of the sampling state at
       97.17 MHz, in the note.
     - Met (T10). VREFN and VREFRN alone left 4.53 LSB at ss, 97.17 MHz
       (scratch run of the bench's deck, in the note); the budget after its
       four candidates, 3.23 LSB.
   * - W2
     - 97 MHz repeats one phase a frame.
     - medium
     - The bench's fast tone is 97.1667 MHz, a third of a cycle more a
       frame, over three disturbed frames; one run at ff, 1.9 V, 125 C.
     - bounce bench, rows bounce_disturbance_ff and bounce_code_error_ff.
     - Met (T10): 0.409 LSB at ff, where the three disturbed frames give
       0.144, 0.281 and 0.409 LSB at worst, three phases.
   * - W3
     - A code-shift row cannot see a disturbance under 0.5 LSB at a code
       centre.
     - medium
     - The bench prints the disturbance itself: the change of TOPD - TOP at
       each LCLK rise from the quiet frame, over the decisions whose trials
       are still the quiet frame's, referred to VIN through the attenuation
       of the quiet frame's string decisions; and each disturbed code's
       distance from ideal.
     - rows bounce_disturbance (0.5 LSB) and bounce_code_error (2 LSB);
       tests/test_post.py (a record with known offsets, both orders, a frame
       that parts at a known decision, an attenuation that the MSB step
       would read wrong, missing and garbled records).
     - Met (T10).
   * - W4
     - VREFN carrying the string's DC repeats R2: 24.6 uA in 20 Ohm moves
       the DN units 0.49 mV against the dummy.
     - medium
     - VREFRN, the string's own return pin; tap 0 is the string's foot. The
       model takes the foot's rise (vrefrn_rise) from the string's block
       run.
     - model bench (dnl_model_typical), transition bench (model_transition
       at codes 1 and 512), convert bench (model_agreement).
     - Met in the CI run of 157fa48: model_transition 0.034 to 0.048 LSB
       (limit 0.25), dnl_model_typical 0.099 LSB, model_agreement 0 LSB at
       all 48 inputs; the string's block run gives a rise of 0.49 mV at
       tt.
   * - W5
     - The bench's cost was not counted.
     - medium
     - One quiet and three disturbed frames a run (8.3 us at 1 ns), five
       runs; one fast-tone run timed first (84 to 111 s by its time step,
       in the design note "The ground-bounce bench's fast tone voided its
       runs").
     - The README's run-time table.
     - Five runs, 8.4 core-minutes on the circuit before the fix, one at a
       time; 10.6 core-minutes in the CI run of 157fa48, 111 to 152 s a run
       beside seven others (the README's run-time table).

3 Offset split
==============

A seed draws devices in netlist order, so seed N of the comparator bench is
not the comparator of offset_no_trim's seed N. The two are compared by
variance. In the CI run of 1e2088e the 20 seeds of offset_no_trim gave signed
offsets (flip point less one LSB) with a mean of -0.44 LSB and a sigma of
1.39 LSB, 1.63 mV at VIN. The comparator bench gave a sigma of 1.90 mV at
VIN, referred through the attenuation that it measures in each run (T4).
With 20 seeds each sigma is known to about 16 %, so the comparator's
variance (3.6 mV squared) accounts for the whole of the measured variance
(2.7 mV squared) within that error, and the rest (the switches' charge
injection and the array) cannot be told from zero by these runs. Neither
row is near its limit. The worst seed of offset_no_trim is 4.56 LSB against
8, and the comparator's sigma is 1.90 mV against 2.5 mV. In the CI run of
e779318, before the comparator work, the same figures were a sigma of
1.88 LSB (2.20 mV at VIN) and 2.08 mV at the comparator's input.
