# bankcapsar

bankcapsar is a 10-bit, 500 kS/s successive-approximation ADC on SKY130 at
1.8 V (1.7 to 1.9 V, -40 to 125 C): the on-die supply and thermal monitor
converter of a processor, built to hold its codes while the cores beside it
switch, with a forced-code test mode for the production tester.

Its DAC is a capacitor-resistor hybrid on a non-lumped array: 32 identical
MIM units (cap_mim_m3_1, no binary grouping) give the five MSBs, and each
unit's bottom plate switches on its own to VREF, to the string tap VREF' or
to ground, so adding one LSB never regroups capacitors; a 32-segment
res_high_po string and a one-hot transmission-gate selector give the five
LSBs. The input is sampled on the bottom plates while the top plate is held
at VCM; a dummy array matches the top plate on the comparator's other input.
The comparator is a resistively loaded preamp (nfet_01v8_lvt pair) and a
StrongARM latch with an SR latch behind it. The SAR logic is synthesisable
SystemVerilog with a 16-cycle normal frame and a 5-cycle forced-code frame.

```
            VIN --[10k]--+--------------------------------+
                        0.5p    SMP           32 x bp_driver (one a unit)
                                 |   +----------------------------------+
   VREF --[20]---------------------->| B_i -> VIN | VREF | VREFP | VSS  |
   VREFR --[20]--+-> rstring (32 x res_high_po) -> tap_mux (TSEL) -> VREFP
                 |                   +----------------------------------+
                 +-> bias -> VBN          B0..B31 |
                             |        cdac_array (32 MIM units)     dummy cdac_array
                             |                TOP |                 TOPD |  (plates at VSS)
          VCM --[1k]--+-- top_switch (SMP_TOP) ---+---- top_switch ------+
                             |                    |                      |
                             +------------- preamp (INN = TOP, INP = TOPD)
                                                  |
                                           latch (StrongARM + SR) <- LCLK
                                                  |
                                                 CMP
   CLK --[50]-> clock receiver -> sar_logic (sar_seq, therm_dec) -> SMP_TOP SMP
        RST_N TEST_EN FCODE[9:0] ->             UP DN TAP [31:0] TSEL[31:0] LCLK
                                                -> DOUT[9:0] DONE CMP_OUT
```

## Results

The table below is copied from spec/table.md of the CI run of commit
3963046 (`.ci/run` on a clean clone, 2026-12-25: `signoff run
signoff/bankcapsar.toml`, verdict SIGNOFF OPEN). Every figure in it comes
from the schematic: every block in transistors, with the wire loads
estimated as capacitors in netlists/adc_core.spice, and the logic in
ngspice's d_cosim; no block is drawn yet. Rows not measured are on
signoff/pending, with the reason. offset_no_trim is placed to 1 LSB
outside the testmode bench's fine window (design note "The testmode
bench's 31 frames did not fit CI's time"). The same run's power bench
printed the analog part of the supply current at tt, i_analog_ua =
72.4 uA (VDD 39.4 uA, VREFR 32.6 uA, VREF 0.41 uA, VCM 0.00 uA); the
logic draws nothing in d_cosim, so supply_current is not measured.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| One whole conversion at mid-scale, typical corner (transistors) | at most 2 | 0 | LSB | tt vin=0.55957 | 0 | 0 | met on the schematic |
| Codes of 16 DC inputs across 0 to 1.2 V, within 2 LSB of ideal (transistors, extracted array) | at most 2 | 0 | LSB | tt vin=0.000586 | 0 | 0 | met on the schematic |
| Test mode at codes 0, 31, 32, 511, 512, 1023: transition into the forced code within 1 LSB of ideal (transistors) | at most 1 | 0.375 | LSB | ff code=512 | 0.125 | 0.375 | met on the schematic |
| Offset error with no trim (transition into code 1), worst of 20 mismatch seeds of switch, array and comparator (transistors) | at most 8 | 5 | LSB | tt code=1 sample 2 | 0.125 | 5 | met on the schematic |
| 50 mVpp 1.37 MHz ripple on a 1.8 V VDD, mid-scale input: code shift (transistors) | at most 2 | 0 | LSB | ss temp=125 vdd=1.8 | 0 | 0 | met on the schematic |
| Current delivered by VDD, the reference pins and VCM, averaged over whole conversions at 500 kS/s, logic included (transistors) | at most 250 |  | uA |  |  |  | not measured |
| Code-density DNL at the slow corner over 20 mismatch seeds (model) | at most 0.7 |  | LSB |  |  |  | not measured |
| No missing code at the slow corner over 20 mismatch seeds (model) | at most 0 |  |  |  |  |  | not measured |
| SNDR for a 0.05 to 1.15 V sine near 47 kHz at the slow corner over 20 mismatch seeds (model) | at least 56 |  | dB |  |  |  | not measured |
| Stretch: DNL within 0.3 LSB (model) | at most 0.3 |  | LSB |  |  |  | not measured (stretch) |
| Stretch: SFDR of 68 dB (model) | at least 68 |  | dB |  |  |  | not measured (stretch) |
| Model and transistors agree within 1 LSB on each of the 16 DC codes | at most 1 |  | LSB |  |  |  | not measured |
| Self-checking bench of the SAR sequencer and decoder around the model: failures | at most 0 |  |  |  |  |  | not measured |
| Self-checking bench: conversions checked (every code in normal and test mode) | at least 2048 |  |  |  |  |  | not measured |
| Reset test in Icarus: outputs unknown after reset | at most 0 |  |  |  |  |  | not measured |
| Stock OpenROAD flow: worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Stock OpenROAD flow: worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Stock OpenROAD flow: routing DRC, antenna and unrouted-net violations | at most 0 |  |  |  |  |  | not measured |
| Comparator chain: wrong decisions at 0.1 LSB after full-scale overdrive (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| DAC: MSB step settles to 0.1 LSB after its control edge (design review R4; transistors) | at most 35 | 6.7072 | ns | ss | 6.7072 | 6.7072 | met on the schematic |
| DAC: tap-31 step through the tap mux and TAP switch settles to 0.1 LSB (design review R4; transistors) | at most 30 | 11.705 | ns | ss | 11.705 | 11.705 | met on the schematic |
| First conversion after reset, of the far end of the range, within 2 LSB (design review R6; transistors) | at most 2 | 0 | LSB | tt vin=0.000586 | 0 | 0 | met on the schematic |
| Test mode: SMP falls before LCLK rises in every frame (design review R1; transistors) | at least 0 | 105.49 | ns | ff code=0 | 105.49 | 105.5 | met on the schematic |
| Sampling switch resistance, worst over 0 to 1.2 V (design review R5; transistors) | at most 84 | 11.073 | kOhm | ss | 11.073 | 11.073 | met on the schematic |
| VREF pmos resistance near VREF (design review R5; transistors) | at most 84 | 13.477 | kOhm | ss | 13.477 | 13.477 | met on the schematic |
| VSS nmos resistance near VSS (design review R5; transistors) | at most 84 | 2.1277 | kOhm | ss | 2.1277 | 2.1277 | met on the schematic |
| TAP switch resistance, worst over 0 to 1.2 V (design review R5; transistors) | at most 42 | 6.6455 | kOhm | ss | 6.6455 | 6.6455 | met on the schematic |
| Tap-mux gate resistance, worst over 0 to 1.2 V (design review R5; transistors) | at most 42 | 6.6456 | kOhm | ss | 6.6456 | 6.6456 | met on the schematic |
| Top switch resistance at and around VCM (design review R5; transistors) | at most 6.6 | 1.8742 | kOhm | ss | 1.8742 | 1.8742 | met on the schematic |

## Make targets

    make                                       build the logic: Icarus for d_cosim, and its sky130_fd_sc_hd netlist
    make convert VIN=0.6 CORNER=ss TEMP=-40    one transistor-level conversion; prints the code
    make testmode CODE=512 CORNER=ff           forces the code, steps the input, prints the flip point
    make pytest                                the Python tests (bench readers and argument checks)
    make test                                  everything CI runs: build, Python tests, `signoff run` on each configuration

VIN is 0 to 1.2 V, CODE 0 to 1023, CORNER one of tt, ss, ff (the corners of
the specification: tt 1.8 V 27 C, ss 1.7 V -40 C, ff 1.9 V 125 C), TEMP
-40 to 125 C (optional); anything else stops with a one-line message naming
the allowed values. `make layout` and `make linearity` are not built yet
(signoff/pending).

## Sign-off

The project needs `signoff`, the machine's sign-off command: `make test` and
CI (`.ci/run`) run `signoff run signoff/bankcapsar.toml`, whose last line is
its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on signoff/pending, the one list of what is not met or not
built yet, which CI prints. `make convert` and `make testmode` use
`signoff sim`, a design run, not a sign-off.

Run times of that CI run, on 8 cores (`signoff run` keeps 8 runs going;
each ngspice run on one thread). The whole `.ci/run` took 27 min 41 s;
the spec check of `signoff run`, which runs every bench, took 1656 s
(27.6 min), and the build and the Python tests a few seconds. An earlier
CI run of commit 2ad06ac, with the same benches and the same figures,
took 31 min 43 s: the run time varies by some minutes between runs.

| bench | runs | one run, least to most | sum of runs | from first start to last end |
|---|---|---|---|---|
| convert | 48 (16 inputs x 3 corners) | 63 to 102 s | 63.0 min | 7.9 min |
| testmode | 38 (6 codes x 3 corners; 20 seeds at tt) | 177 to 255 s | 136.4 min | 18.4 min |
| ripple | 1 (ss, 1.8 V, 125 C) | 293 s | 4.9 min | 4.9 min |
| power | 1 (tt) | 194 s | 3.2 min | 3.2 min |
| comparator | 3 (tt, ss, ff) | 15 s | 0.8 min | 0.5 min |
| settle | 1 (ss) | 70 s | 1.2 min | 1.2 min |
| switch_ron | 1 (ss) | 3 s | 0.05 min | 0.05 min |

A run's time is from its deck's writing to its last file, read from the
run folders under build/signoff/bankcapsar/spec/. With 8 runs at once
each run took up to about 1.5 times as long as alone (convert at tt: 69 s
alone in `signoff sim`).

## Layout of the repository

    cells/       leaf cells, hand-written SPICE subcircuits (sizes explained beside each device)
    netlists/    adc_core (the analog core with estimated wire loads) and the d_cosim logic fixture
    rtl/         sar_logic, sar_seq, therm_dec (SystemVerilog) and rtl.mk
    benches/     ngspice decks; benches/logic/ holds the bench-only timing wrapper of the logic
    scripts/     bench readers (post.py), argument checks, the mapped-logic SPICE writer
    tests/       Python tests; tests/cases/ holds the inputs they run
    signoff/     the sign-off configuration, the locked limits (an equal copy) and pending
    docs/        review table (docs/review.md) and design notes (docs/design-notes/)
