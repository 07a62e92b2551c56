# bankcapsar

bankcapsar is a 10-bit, 500 kS/s successive-approximation ADC on SKY130 at
1.8 V (1.7 to 1.9 V, -40 to 125 C). It is the on-die supply and thermal
monitor converter of a processor, built to hold its codes while the cores
beside it switch, with a forced-code test mode for the production tester.

Its DAC is a capacitor-resistor hybrid on a non-lumped array. Thirty-two
identical MIM units (cap_mim_m3_1, no binary grouping) give the five MSBs,
and each unit's bottom plate switches on its own to VREF, to the string tap
VREFP or to VREFN, the quiet reference ground, so adding one LSB never
regroups capacitors. A
32-segment res_high_po string and a one-hot transmission-gate selector give
the five LSBs. The input is sampled on the bottom plates while the top plate
is held at VCM, and a dummy array matches the top plate on the comparator's
other input. The comparator is a resistively loaded preamp with an
nfet_01v8_lvt pair and a StrongARM latch with an SR latch behind it. Its
NR pin, tied low in the 10-bit mode, selects a quiet setting for the 12-bit
mode to come: 0.41 pF switched between the preamp's outputs, half the load
and twice the tail current, for decisions of two cycles. The SAR
logic is synthesisable SystemVerilog with a 16-cycle normal frame and a
5-cycle forced-code frame. The unit array is drawn and extracted. A
real-number SystemVerilog model of the analog core, with its parameters
from block runs at each corner, carries the code-density and spectrum
figures, and the logic has its own bench around the model and a run of the
stock OpenROAD flow. The datasheet is doc/datasheet.rst.

```
            VIN --[10k]--+--------------------------------+
                        0.5p    SMP           32 x bp_driver (one a unit)
                                 |   +----------------------------------+
   VREF --[20]---------------------->| B_i -> VIN | VREF | VREFP | VREFN|
   VREFR --[20]--+-> rstring (32 x res_high_po) -> tap_mux (TSEL) -> VREFP
                 |                   +----------------------------------+
                 +-> bias -> VBN          B0..B31 |
                             |        cdac_array (32 MIM units)     dummy cdac_array
                             |                TOP |                 TOPD |  (plates at VREFN)
          VCM --[1k]--+-- top_switch (SMP_TOP) ---+---- top_switch ------+
                             |                    |                      |
                             +------------- preamp (INN = TOP, INP = TOPD)
                                                  |
                                           latch (StrongARM + SR) <- LCLK
                                                  |
                                                 CMP
   VREFRN --[20]-- the string's foot (tap 0), its DC return
   VREFN --[20]-- the DN level, the dummy's plates, the array's shields; VDD --10k-- VDDQ (5 pF to VREFN)
                  drives the sampling and top switches; the switches' wells on VREFN, VREF, VREFR, VDDQ
   CLK --[50]-> clock receiver -> sar_logic (sar_seq, therm_dec) -> SMP_TOP SMP
        RST_N TEST_EN FCODE[9:0] ->             UP DN TAP [31:0] TSEL[31:0] LCLK
                                                -> DOUT[9:0] DONE CMP_OUT
```

Pins: VDD and VSS (the supply's, the logic's and the substrate's return);
VREF (the drivers' 1.2 V) and VREFR (the string's and the bias's 1.2 V);
VREFN (the quiet reference ground: the DAC's low level, the dummy's plates
and the array's shields) and VREFRN (the string's DC return), both taken to
the ground of VIN, VREF and VCM by routes of their own; VCM (0.9 V); VIN
(0 to VREF); CLK, RST_N, TEST_EN, FCODE[9:0]; DOUT[9:0], DONE, CMP_OUT.
VSS may move against the references' ground, as it does beside switching
cores: the quiet supply VDDQ, VDD filtered onto VREFN inside the IP, drives
the sampling and top switches, and the switches' wells sit on quiet nets
(datasheet, section "Grounds").

## Results

The table below is spec/table.md of the CI run of commit eebfd58 (`.ci/run` on
a clean clone with the shared folder beside it and an empty HOME,
2026-12-26: `signoff run signoff/bankcapsar.toml`, verdict SIGNOFF PASS).
Every transistor figure comes from the converter with the unit array
extracted from its layout (capacitance only) and every other block from its
schematic with estimated wire loads; the logic runs in ngspice's d_cosim,
except in the power bench, where it is its mapped sky130_fd_sc_hd netlist in
transistors. signoff names such a mixed netlist "schematic" in its status
column. The model rows come from the real-number model with its parameters
from block runs of the same netlist at the same corner and seed. The logic
rows come from Icarus around the model, and the flow rows from the routed
logic. The same CI run gave SIGNOFF PASS for signoff/cdac_array.toml (DRC,
LVS, extraction, the row unit_spread, and both layout faults caught), caught
the four planted faults of signoff/bankcapsar.toml, and ran the four user
commands, each printing its figure. signoff/pending holds three misses
found at the crossings outside CI, all at ff, 1.7 V, 125 C and all from the
top switch's leak: top_droop, comparator_recovery_quiet and
comparator_decisions_quiet (bankcapsar-crossings:spec:...), each with its
recorded attempts and best figure, and the CI run's time, over its budget
(ci:run_times:core_minutes, section "Run times").

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| One whole conversion at mid-scale, typical corner (transistors) | at most 2 | 0 | LSB | tt vin=0.55957 | 0 | 0 | met on the schematic |
| Codes of 16 DC inputs across 0 to 1.2 V, within 2 LSB of ideal (transistors, extracted array) | at most 2 | 0 | LSB | tt vin=0.000586 | 0 | 0 | met on the schematic |
| Test mode at codes 0, 31, 32, 511, 512, 1023: transition into the forced code within 1 LSB of ideal (transistors) | at most 1 | 0.1875 | LSB | ff code=512 | 0.0625 | 0.1875 | met on the schematic |
| Offset error with no trim (transition into code 1), worst of 20 mismatch seeds of switch, array and comparator (transistors) | at most 8 | 3.3125 | LSB | tt code=1 sample 15 | 0.4375 | 3.3125 | met on the schematic |
| 50 mVpp 1.37 MHz ripple on a 1.8 V VDD, mid-scale input: code shift (transistors) | at most 2 | 0 | LSB | ss temp=125 vdd=1.8 | 0 | 0 | met on the schematic |
| Current delivered by VDD, the reference pins and VCM, averaged over whole conversions at 500 kS/s, logic included (transistors) | at most 250 | 109.6 | uA | tt | 109.6 | 109.6 | met on the schematic |
| Least top-plate voltage over a conversion, transients included: the top plate stays between 0.3 and 1.5 V (transistors, extracted array) | at least 0.3 | 0.3528 | V | ss vin=1.199414 | 0.3528 | 0.86479 | met on the schematic |
| Greatest top-plate voltage over a conversion, transients included: the top plate stays between 0.3 and 1.5 V (transistors, extracted array) | at most 1.5 | 1.4147 | V | ff vin=0.000586 | 0.9166 | 1.4147 | met on the schematic |
| Code-density DNL at the slow corner over 20 mismatch seeds (model) | at most 0.7 | 0.11868 | LSB | ss temp=125 sample 14 | 0.074937 | 0.11868 | met on the schematic |
| No missing code at the slow corner over 20 mismatch seeds (model) | at most 0 | 0 |  | ss temp=-40 sample 1 | 0 | 0 | met on the schematic |
| SNDR for a 0.05 to 1.15 V sine near 47 kHz at the slow corner over 20 mismatch seeds (model) | at least 56 | 58.996 | dB | ss temp=125 sample 14 | 58.996 | 60.397 | met on the schematic |
| Stretch: DNL within 0.3 LSB (model) | at most 0.3 | 0.11868 | LSB | ss temp=125 sample 14 | 0.074937 | 0.11868 | met on the schematic (stretch) |
| Stretch: SFDR of 68 dB (model) | at least 68 | 70.436 | dB | ss temp=-40 sample 14 | 70.436 | 84.51 | met on the schematic (stretch) |
| Model and transistors agree within 1 LSB on each of the 16 DC codes | at most 1 | 0 | LSB | tt vin=0.000586 | 0 | 0 | met on the schematic |
| Self-checking bench of the SAR sequencer and decoder around the model: failures | at most 0 | 0 |  | tt | 0 | 0 | met |
| Self-checking bench: conversions checked (every code in normal and test mode) | at least 2048 | 3071 |  | tt | 3071 | 3071 | met |
| Reset test in Icarus: outputs unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Stock OpenROAD flow: worst setup slack at slow and fast corners, 5% derate | at least 0 | 0.36948 | ns | tt | 0.36948 | 0.36948 | met |
| Stock OpenROAD flow: worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.14816 | ns | tt | 0.14816 | 0.14816 | met |
| Stock OpenROAD flow: routing DRC, antenna and unrouted-net violations | at most 0 | 0 |  | tt | 0 | 0 | met |
| 50 mVpp on VSS against the references' ground at 1.37 and 97.17 MHz: change of TOPD - TOP at the decisions from the quiet frame, referred to VIN (T10, W3; transistors, extracted array) | at most 0.5 | 0.32903 | LSB | ss fbounce=97166700.0 temp=125 vdd=1.8 vin=0.600586 | 0.24317 | 0.32903 | met on the schematic |
| 50 mVpp at 97.17 MHz on VSS against the references' ground, mid-scale: change of TOPD - TOP at the decisions from the quiet frame, referred to VIN (T10, W2, W3; transistors, extracted array) | at most 0.5 | 0.40943 | LSB | ff fbounce=97166700.0 temp=125 vin=0.600586 | 0.40943 | 0.40943 | met on the schematic |
| 50 mVpp on VSS against the references' ground at 1.37 and 97.17 MHz: each disturbed code within 2 LSB of ideal (T10, W3; transistors, extracted array) | at most 2 | 0 | LSB | ss fbounce=1370000.0 temp=125 vdd=1.8 vin=0.600586 | 0 | 0 | met on the schematic |
| 50 mVpp at 97.17 MHz on VSS against the references' ground, mid-scale: each disturbed code within 2 LSB of ideal (T10, W3; transistors, extracted array) | at most 2 | 0 | LSB | ff fbounce=97166700.0 temp=125 vin=0.600586 | 0 | 0 | met on the schematic |
| Model's transition into the forced code against the transistor test-mode flip (T5; model and transistors, extracted array) | at most 0.25 | 0.048495 | LSB | tt code=1 | 0.034126 | 0.048495 | met on the schematic |
| DAC: MSB step settles to 0.1 LSB after its control edge (R4; transistors, extracted array) | at most 35 | 2.4353 | ns | ss | 2.4353 | 2.4353 | met on the schematic |
| DAC: tap-31 step through the tap mux and TAP switch settles to 0.1 LSB (R4; transistors, extracted array) | at most 30 | 12.277 | ns | ss | 12.277 | 12.277 | met on the schematic |
| DAC: cycle-4 mid code onto floating plates sampled at 0 V, TSEL 31 to 0: TOP settles to 0.1 LSB at VIN (T7; transistors, extracted array) | at most 35 | 1.9347 | ns | ss | 1.9347 | 1.9347 | met on the schematic |
| DAC: cycle-9 hand-over, one unit from VREF to the tap and one from the tap to VREFN as TSEL steps 0 to 16: TOP settles to 0.1 LSB at VIN (T7; transistors, extracted array) | at most 30 | 20.449 | ns | ss | 20.449 | 20.449 | met on the schematic |
| DAC: tap 0 to the mid-string tap 16 through the tap mux and TAP switch: the tap unit settles to 3.75 mV, 0.1 LSB at VIN (T7, U1; transistors, extracted array) | at most 30 | 23.881 | ns | ss | 23.881 | 23.881 | met on the schematic |
| Convert: least top-plate voltage of the conversion, transients included, at least 0.3 V (transistors, extracted array) | at least 0.3 | 0.3528 | V | ss vin=1.199414 | 0.3528 | 0.86479 | met on the schematic |
| Convert: VDD less the greatest top-plate voltage of the conversion, transients included (transistors, extracted array) | at least 0 | 0.28634 | V | ss vin=0.000586 | 0.28634 | 0.94547 | met on the schematic |
| Test mode: SMP falls before LCLK rises in every frame (R1; transistors) | at least 0 | 105.49 | ns | ff code=0 | 105.49 | 105.51 | met on the schematic |
| Sampling switch resistance, worst over 0 to 1.2 V (R5; transistors) | at most 84 | 8.4657 | kOhm | ss | 8.4657 | 8.4657 | met on the schematic |
| VREF pmos resistance near VREF (R5; transistors) | at most 84 | 3.4789 | kOhm | ss | 3.4789 | 3.4789 | met on the schematic |
| DN nmos resistance near VREFN, the DAC's low level (R5; transistors) | at most 84 | 2.479 | kOhm | ss | 2.479 | 2.479 | met on the schematic |
| TAP switch resistance, worst over 0 to 1.2 V (R5; transistors) | at most 42 | 4.7845 | kOhm | ss | 4.7845 | 4.7845 | met on the schematic |
| Tap-mux gate resistance, worst over 0 to 1.2 V (R5; transistors) | at most 42 | 4.7846 | kOhm | ss | 4.7846 | 4.7846 | met on the schematic |
| Top switch resistance at and around VCM (R5; transistors) | at most 6.6 | 3.0278 | kOhm | ss | 3.0278 | 3.0278 | met on the schematic |
| Held top plate at 0.3 V and 1.5 V, switch off: droop over one conversion (2 us), referred to VIN (transistors, extracted array) | at most 0.25 | 0.078844 | LSB | ff vtop=1.5 | 0.053146 | 0.078844 | met on the schematic |
| Code-density DNL at the typical corner, no mismatch (model) | at most 0.3 | 0.098936 | LSB | tt | 0.098936 | 0.098936 | met on the schematic |
| Comparator chain: wrong decisions at 0.1 LSB at VIN after full-scale overdrive, of the other sign and of the same sign, and after a 0.1 LSB decision of either sign (T4, V3; transistors, extracted arrays) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Comparator alone with its top-plate loads: offset referred to VIN, sigma over 20 mismatch seeds (R7, T4; transistors, extracted arrays) | at most 2.5 | 2.1375 | mV | tt, sigma of 20 samples | 2.1375 | 2.1375 | met on the schematic |
| Comparator input noise, preamp and latch in quadrature, referred to VIN, .noise estimate (T6; model's block runs, extracted arrays) | at most 0.25 | 0.20078 | LSB | ss temp=125 sample 8 | 0.11951 | 0.20078 | met on the schematic |
| Comparator input noise at the typical corner, no mismatch, .noise estimate (T6; model's block runs, extracted arrays) | at most 0.25 | 0.16453 | LSB | tt | 0.16453 | 0.16453 | met on the schematic |
| Quiet setting: comparator input noise, latch included, referred to VIN in LSB12 = VREF/4096, .noise estimate (U2; transistors, extracted arrays) | at most 0.35 | 0.28482 | LSB12 | ss temp=125 | 0.1846 | 0.28482 | met on the schematic |
| Quiet setting: time from the plates' step after a full-scale decision until the preamp output stays within 0.1 LSB12 at VIN of its settled value, searched to the end of the latch's evaluation (U2, V2; transistors, extracted arrays) | at most 167.5 | 107.27 | ns | ss | 65.987 | 107.27 | met on the schematic |
| Quiet setting: preamp output's distance from its settled value 0.5 ns before LCLK, after a full-scale decision, in units of 0.1 LSB12 at VIN (U2, V2; transistors, extracted arrays) | at most 1 | 0.014861 |  | tt | 0.010443 | 0.014861 | met on the schematic |
| Quiet setting: wrong two-cycle decisions at 0.1 LSB12 at VIN after full-scale overdrive, of the other sign and of the same sign, and after a 0.1 LSB12 decision of either sign (U2, V3; transistors, extracted arrays) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

This release holds the top plate between 0.3 and 1.5 V, transients
included, as the specification's DAC paragraph requires: the UP and DN
switches of each unit have about equal resistance and turn on together
through local skewed inverters. In the same CI run the top plate stays
within 0.353 and 1.415 V over the 48 conversions, and `make crossings` at
commit d4c56e9 gives 0.384 to 1.446 V at the five crossings (transistors,
array extracted; doc/crossings.md, design note "The top plate fell below
0.3 V when the mid code met a high input"). The 128 devices that this adds
make each converter deck about 29 % longer (section "Run times").

## Make targets

    make                                       build the logic (Icarus for d_cosim, its sky130_fd_sc_hd netlist) and the model (Verilator)
    make convert VIN=0.6 CORNER=ss TEMP=-40    one transistor-level conversion and the noiseless model's code of the same input; prints both codes
    make testmode CODE=512 CORNER=ff           forces the code, searches the input, prints the flip point
    make linearity CORNER=ss TEMP=-40          code-density DNL and INL and the sine's SNDR and SFDR on the model; writes build/linearity/*.png
    make layout                                draws the array, runs DRC, LVS and extraction, prints the unit map and gradient INL, writes build/layout/cdac_array.png
    make logic-bench                           the logic's self-checking bench and reset test in Icarus, around the model
    make flow                                  the stock OpenROAD flow on sar_logic; prints slack, violations and power
    make crossings                             the block benches at the crossings of the ranges, into doc/crossings.md
    make datasheet-plots                       the datasheet's plots and the layout picture into doc/, from the last signoff run's spec folder
    make pytest                                the Python tests (bench readers, block runs, code density, spectrum, tables, placement, argument checks)
    make test                                  everything CI runs: build, Python tests, `signoff run` on each configuration

Every target that simulates builds what it needs first: the logic, the
model and the drawn array. VIN is 0 to 1.2 V, CODE 0 to 1023, CORNER one of
tt, ss, ff (the corners of the specification: tt 1.8 V 27 C, ss 1.7 V
-40 C, ff 1.9 V 125 C), TEMP -40 to 125 C (optional). Anything else stops
with a one-line message naming the allowed values. `make linearity` takes
CORNER (default ss) and TEMP (default -40) in the same way. TEMP is read
from the command line only and is never passed to a tool, since Icarus and
Python take TEMP from the environment as their temporary folder. The user
commands write only under build/; `make crossings` and `make
datasheet-plots` are the only targets that write tracked files.

## Sign-off

The project needs `signoff`, the machine's sign-off command. `make test`
and CI (`.ci/run`) run `signoff run` on signoff/bankcapsar.toml and
signoff/cdac_array.toml, and the last line of each is its verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on
signoff/pending, the one list of what is not met or not built yet, which CI
prints. `make convert`, `make testmode` and `make linearity` use `signoff
sim`, a design run, not a sign-off.

Besides `signoff`, the project needs ngspice with d_cosim, Icarus Verilog,
Verilator, Yosys with read_slang, Magic, KLayout's Python module, OpenROAD
with OpenROAD-flow-scripts ($FLOW_HOME), the SKY130 kit under $PDK_ROOT,
and Python 3 with numpy and matplotlib. `.ci/run` installs the Python
packages and checks the rest.

## Run times

The CI run of eebfd58 ran on 8 cores (`signoff run` keeps 8 runs going,
each ngspice run on one thread) of this machine's kind (an 8-core AMD EPYC
virtual machine). The whole `.ci/run` took 49.3 min: `make test` 44 min,
then the four user commands. A run's time is from the first file written
in its run folder to its last, read from the run folders under
build/signoff/bankcapsar/ (spec/ and the faults' copies). The sum of the
run times of every `signoff run` in CI is 329.4 core-minutes over 178 runs,
and the last run ended 43.5 min after the first one started. That is over
the budget of 150 core-minutes that the architecture sets for the sign-off
runs of the 10-bit rows (section "Budgets"; 200 for the whole CI with the
12-bit mode), and on a 2-core machine of this speed the runs would take
about 165 minutes, past CI's stop at 120, less the slowdown that eight runs
at once give each run here. The miss stands on signoff/pending. The flow
run uses up to two cores (NUM_CORES = 2) for parts of its 204 s, so it
counts at most 3.4 core-minutes more than the table gives.
signoff/cdac_array.toml, with its DRC, LVS, extraction, three ac runs and
two layout faults, took about 10 s of wall time.

| bench | runs | least run | longest run | sum of runs | first start | last end |
|---|---|---|---|---|---|---|
| convert | 48 (16 inputs x 3 corners; the deck, the DC block runs and the model) | 112.9 s | 148.4 s | 104.3 min | 0.0 min | 13.3 min |
| testmode | 38 (6 codes x 3 corners; 20 seeds at tt, code 1) | 153.7 s | 233.3 s | 123.2 min | 12.8 min | 29.8 min |
| ripple | 1 (ss, 1.8 V, 125 C) | 422.8 s | 422.8 s | 7.0 min | 26.2 min | 33.2 min |
| bounce | 5 (ss, 1.8 V, 125 C at 0.600586 and 1.119727 V, both tones; ff, 0.600586 V, 97.17 MHz) | 409.8 s | 474.6 s | 36.8 min | 32.1 min | 40.3 min |
| power | 1 (tt) | 200.3 s | 200.3 s | 3.3 min | 26.3 min | 29.6 min |
| model | 41 (20 seeds at ss, -40 and 125 C; tt with no mismatch) | 21.4 s | 50.2 s | 21.3 min | 28.3 min | 39.9 min |
| transition | 6 (codes 1 and 512 x 3 corners; each runs its own testmode deck) | 152.0 s | 242.8 s | 20.1 min | 32.5 min | 41.4 min |
| logic | 1 | 6.4 s | 6.4 s | 0.1 min | 32.0 min | 32.1 min |
| flow | 1 | 204.4 s | 204.4 s | 3.4 min | 32.0 min | 35.4 min |
| comparator | 3 (tt, ss, ff) | 40.6 s | 49.0 s | 2.2 min | 39.3 min | 40.6 min |
| settle | 1 (ss) | 195.2 s | 195.2 s | 3.3 min | 39.3 min | 42.5 min |
| switch_ron | 1 (ss) | 2.5 s | 2.5 s | 0.0 min | 39.3 min | 39.3 min |
| droop | 2 (ff, TOP at 0.3 and 1.5 V) | 0.7 s | 0.7 s | 0.0 min | 39.3 min | 39.3 min |
| comp_offset | 20 (seeds at tt) | 4.1 s | 6.6 s | 1.7 min | 40.0 min | 40.5 min |
| comp_quiet | 3 (tt, ss, ff) | 11.4 s | 12.3 s | 0.6 min | 40.5 min | 40.7 min |
| comp_noise | 2 (ss, -40 and 125 C) | 5.8 s | 9.5 s | 0.3 min | 40.5 min | 40.6 min |
| fault_circuit | 1 (switch_ron at ss, in a copy) | 2.7 s | 2.7 s | 0.0 min | 42.5 min | 42.6 min |
| fault_circuit_model | 1 (model at tt, in a copy) | 33.6 s | 33.6 s | 0.6 min | 42.6 min | 43.1 min |
| fault_logic | 1 (logic, in a copy) | 7.1 s | 7.1 s | 0.1 min | 42.5 min | 42.7 min |
| fault_logic_order | 1 (logic, in a copy) | 55.3 s | 55.3 s | 0.9 min | 42.5 min | 43.5 min |
| all | 178 | | | 329.4 min | | 43.5 min |

Times of first start and last end count from the first run's start in
signoff/bankcapsar.toml's spec check. Every bench makes its own figures in
its own run folder.

The sum has two causes. First, this machine ran ngspice about three times
slower than in the earlier CI runs. The convert deck of the circuit before
this release (tt, 0.55957 V, a copy of the run's deck run alone by ngspice
on the day of this CI run) took 83.5 s, 55.4 s of it loading the matrix over
16,360 Newton iterations, where the design note "The quiet wells slowed
every converter deck" gives 28.1 s and 19.4 s over 16,160 iterations for
the heavier circuit of d6c8c80. Benches without the drivers were slower
too: the comparator runs took 40.6 to 49.0 s against 29.6 to 32.3 s in the
CI run of 318afd3, and the flow run 204 s against 140 s. Second, the
drivers' 128 new devices make each converter deck about 29 % longer: the
same convert deck took 116 s against 90 s for the circuit before, three
decks at once, with 16,462 against 16,360 Newton iterations. On the
circuit before, the CI run of 318afd3 summed 93.6 core-minutes over the
same 178 runs, ending 12.4 min after the first start, and the CI runs of
157fa48 and d6c8c80 118.9 and 179.6 core-minutes. No bench was shortened
in this release.

## Review and design notes

The design review table, with every finding's test or run and its result,
is doc/design_review.rst. Each design failure met in the work has a short
note with its cause and fix under doc/notes/. The crossings table is
doc/crossings.md.

## Layout of the repository

    cells/       leaf cells, hand-written SPICE subcircuits (sizes beside each device)
    netlists/    adc_core (the analog core, wire loads outside the array estimated) and the d_cosim logic fixture
    rtl/         sar_logic, sar_seq, therm_dec (SystemVerilog), rtl.mk and the mapped-logic SPICE writer
    benches/     ngspice decks, their readers (post.py) and the design runs' argument checks; benches/blocks/ the model's block runs; benches/logic/ the d_cosim timing wrapper, the test-mode input search and the logic bench
    layout/      the array's Magic script, its make fragment, the gradient INL and the picture
    crossings/   the crossings configuration, its make fragment and table writer
    model/       the real-number model of the analog core, the converter around it, its Verilator bench, the block runs, the command benches (convert, model, transition), code density and spectrum with their plots, and model.mk
    flow/        the stock OpenROAD flow's configuration, constraints, run script and figure reader
    tests/       Python tests; tests/cases/ holds their inputs, tests/faults/ the planted faults
    signoff/     the sign-off configurations, the locked limits (an equal copy) and pending
    doc/         datasheet, design review, crossings table, design notes; doc/plots/ the datasheet's plot writer; doc/attempts/ the records of the attempts on each row left out of reach
