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

RESULTS_TABLE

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

RUN_TIMES

## Layout of the repository

    cells/       leaf cells, hand-written SPICE subcircuits (sizes explained beside each device)
    netlists/    adc_core (the analog core with estimated wire loads) and the d_cosim logic fixture
    rtl/         sar_logic, sar_seq, therm_dec (SystemVerilog) and rtl.mk
    benches/     ngspice decks; benches/logic/ holds the bench-only timing wrapper of the logic
    scripts/     bench readers (post.py), argument checks, the mapped-logic SPICE writer
    tests/       Python tests; tests/cases/ holds the inputs they run
    signoff/     the sign-off configuration, the locked limits (an equal copy) and pending
    docs/        review table (docs/review.md) and design notes (docs/design-notes/)
