=====================
bankcapsar datasheet
=====================

10-bit, 500 kS/s successive-approximation ADC on SKY130 at 1.8 V

1 Description
=============

bankcapsar converts an on-die supply or temperature-sensor voltage of 0 to
1.2 V into a 10-bit code, 500,000 times a second, from a single 1.8 V supply
(1.7 to 1.9 V) over -40 to 125 C. It is the monitor converter of a processor
and holds its codes while the cores beside it switch. A forced-code test mode
lets a production tester find each transition of the converter through pins.

The DAC is a capacitor-resistor hybrid on a non-lumped unit array, after the
R-C hybrid of Pei Xiaomin and Zhang Jun, "Design and Optimization on the
Interior DAC of SAR ADC", section 3.1. Thirty-two identical cap_mim_m3_1
units of 4 x 4 um give the five MSBs. Each unit has its own bottom-plate
driver, which connects the plate to VIN while sampling and then to VREF, to
the string tap VREFP or to ground. Adding one LSB therefore moves one tap
step on one unit, and a carry hands one unit from tap 31 to VREF and the next
from ground to tap 0, so no capacitor is ever regrouped. A 32-segment
res_high_po string and a one-hot transmission-gate selector give the five
LSBs. The input is sampled on the bottom plates while the top plate is held
at VCM. A dummy array of the same cell sits on the comparator's other input.
The comparator is a resistively loaded preamplifier with an nfet_01v8_lvt
input pair, followed by a StrongARM latch and an SR latch. The SAR logic is
synthesisable SystemVerilog.

The block diagram below shows the analog core (netlists/adc_core.spice) with
the bench's source impedances on the inputs, and the logic beside it.

::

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

2 Pins
======

The converter has the following pins.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 1.7 to 1.9 V
   * - VSS
     - supply
     - ground
   * - VREF
     - reference
     - 1.2 V for the bottom-plate drivers, switching charge only
   * - VREFR
     - reference
     - 1.2 V for the string and the comparator bias, DC load
   * - VCM
     - reference
     - 0.9 V, the top plates' reset level
   * - VIN
     - analog input
     - 0 to 1.2 V
   * - CLK
     - input
     - 8 MHz clock, 16 cycles a conversion
   * - RST_N
     - input
     - asynchronous reset, active low
   * - TEST_EN
     - input
     - selects the 5-cycle forced-code frame at the next frame start
   * - FCODE[9:0]
     - input
     - the forced code of a test frame
   * - DOUT[9:0]
     - output
     - the last code, updated at cycle 14 (normal) or 4 (test)
   * - DONE
     - output
     - high for one cycle when DOUT is updated
   * - CMP_OUT
     - output
     - the comparator's decision of the last test frame

VREF and VREFR are both 1.2 V and should come from one source through
separate routes. The string and the bias draw their DC current from VREFR
only, so its drop does not reach the drivers and gives no gain error (design
review R2).

3 Operation
===========

3.1 Transfer function
---------------------

A code D is split into M = D[9:5] and L = D[4:0]. Units 0 to M-1 are driven
to VREF, unit M to the string tap L (L/32 of VREFR) and units M+1 to 31 to
ground, so the DAC level is D x LSB with LSB = VREF/1024 = 1.172 mV. The
ideal code of an input is floor(VIN/LSB), limited to 0 to 1023, and the
transition into code k lies at k x LSB. After sampling, the top plate moves by
a(Vdac - VIN), where a = Ctot/(Ctot + Cpar) is the array's attenuation
(0.81 to 0.85 with the extracted array, section 4). The decision is 1 when the top plate is
below the dummy plate, that is, when VIN is above the DAC level, and the
trial bit is then kept.

3.2 Normal frame
----------------

Cycles are numbered at the rising edges of CLK. The table gives the normal
frame of 16 cycles.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Cycle
     - Action
   * - 0 to 2
     - sampling: SMP_TOP and SMP high, every driver open
   * - 3
     - SMP_TOP falls (top plate opens first), SMP falls at the falling edge
   * - 4
     - mid code 512 applied, the drivers enabled
   * - 4 to 13
     - one decision a cycle: code updated at the rising edge, LCLK high in
       the second half, CMP taken at the next rising edge
   * - 14
     - DOUT and DONE updated
   * - 15
     - drivers open, SMP_TOP high; SMP rises at the next cycle 0

The half cycle from a control edge to LCLK (62.5 ns) is shared by the logic
(20 ns, held by the flow's constraints), the DAC and VREFP (35 ns, tap path
30 ns) and the preamplifier (design review R4 and case C2).

3.3 Test frame and test mode
----------------------------

With TEST_EN high at a frame start, the frame has five cycles on the same
edges. Cycles 0 and 1 sample, SMP_TOP falls at 2 and SMP at 2.5, FCODE is
applied at 3 with LCLK in the second half, and at 4 CMP_OUT takes the
decision, DOUT takes FCODE and the top switch closes. CMP_OUT is therefore 1
when VIN lies above the transition into FCODE. A tester searches VIN for the
input at which CMP_OUT changes and compares it with FCODE x LSB. The
testmode bench does this by halving down to 1/8 LSB from +/-8 LSB around
the ideal transition in seven test frames at code 1 (the offset with no
trim), and from +/-2 LSB in five test frames at every other code.

3.4 Reset
---------

While RST_N is low, SMP_TOP and SMP are held high, so the bottom plates track
VIN and the top plates sit at VCM, every driver is open, and DOUT, DONE and
CMP_OUT are 0 (design review R6). The first frame starts at the first rising
edge of CLK after RST_N rises.

4 Electrical characteristics
============================

The figures below come from the CI run of commit e779318 (``.ci/run`` on a
clean clone, ``signoff run signoff/bankcapsar.toml``, SIGNOFF PASS). The
transistor figures come from the converter with the unit array extracted
from its layout (capacitance only) and every other block from its schematic
with estimated wire loads. The model figures come from the real-number
model with parameters from block runs at the same corner and seed. Typical
is tt, 1.8 V, 27 C, ss is 1.7 V and -40 C, and ff is 1.9 V and 125 C,
unless a row says otherwise. The last column names the source and the
bench.

.. list-table::
   :header-rows: 1
   :widths: 26 7 7 7 7 24 22

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Conditions
     - Source and bench
   * - Resolution
     -
     - 10
     -
     - bit
     -
     -
   * - Conversion rate
     -
     - 500
     -
     - kS/s
     - CLK 8 MHz, 16 cycles
     -
   * - Input range
     - 0
     -
     - 1.2
     - V
     - VREF = 1.2 V
     -
   * - Supply
     - 1.7
     - 1.8
     - 1.9
     - V
     -
     -
   * - Temperature
     - -40
     -
     - 125
     - C
     -
     -
   * - Code error, 16 DC inputs
     - 0
     - 0
     - 0
     - LSB
     - each the first conversion after reset, acquired from the far end of the range
     - transistors, array extracted; convert, 48 runs
   * - Test-mode transition error
     - 0.0625
     -
     - 0.3125
     - LSB
     - codes 0, 31, 32, 511, 512 and 1023
     - transistors, array extracted; testmode, 18 runs
   * - Offset with no trim, worst of 20 seeds
     -
     -
     - 3.81
     - LSB
     - tt
     - transistors, array extracted; testmode, 20 runs
   * - Comparator offset, sigma of 20 seeds
     -
     - 2.08
     -
     - mV
     - at the comparator's input, tt
     - transistors, array extracted; comp_offset, 20 runs
   * - Code shift, 50 mVpp of 1.37 MHz on VDD
     -
     -
     - 0
     - LSB
     - ss, 1.8 V, 125 C
     - transistors, array extracted; ripple
   * - Supply current, all pins
     -
     - 78.6
     -
     - uA
     - tt (VDD 45.5, VREFR 32.6, VREF 0.49 uA)
     - transistors, array extracted, logic as mapped cells; power
   * - MSB step settling to 0.1 LSB
     -
     -
     - 7.51
     - ns
     - ss
     - transistors, array extracted; settle
   * - Tap-31 step settling to 0.1 LSB
     -
     -
     - 11.91
     - ns
     - ss
     - transistors, array extracted; settle
   * - Held top-plate droop over 2 us
     -
     -
     - 0.197
     - LSB
     - ff, TOP at 1.5 V, referred to VIN
     - transistors, array extracted; droop
   * - Least top-plate voltage in conversion
     - 0.165
     -
     -
     - V
     - ss, 1.199414 V input
     - transistors, array extracted; convert
   * - Unit capacitance
     - 30.85
     - 36.02
     - 41.76
     - fF
     - ff, tt, ss
     - extracted array; agree block runs
   * - Attenuation of the top plate
     - 0.812
     - 0.832
     - 0.851
     -
     - ff, tt, ss
     - transistors, array extracted; agree block runs
   * - VREFR drop through 20 Ohm
     - 0.58
     - 0.65
     - 0.73
     - mV
     - ss, tt, ff
     - transistors; agree block runs
   * - Comparator noise, input-referred
     - 0.175
     - 0.232
     - 0.281
     - LSB rms
     - ss and -40 C, tt, ss and 125 C
     - schematic, estimate from .noise; model block runs
   * - DNL, code density
     -
     - 0.103
     -
     - LSB
     - tt, no mismatch
     - model; model, 1 run
   * - DNL, code density
     - 0.083
     -
     - 0.139
     - LSB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - INL, code density
     -
     - 0.086
     -
     - LSB
     - tt, no mismatch
     - model; model, 1 run
   * - INL, code density
     - 0.119
     -
     - 0.348
     - LSB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - Missing codes
     -
     - 0
     - 0
     -
     - tt, and ss over 40 runs
     - model; model, 41 runs
   * - SNDR, 0.05 to 1.15 V at 46.997 kHz
     -
     - 58.87
     -
     - dB
     - tt, no mismatch
     - model; model, 1 run
   * - SNDR, 0.05 to 1.15 V at 46.997 kHz
     - 57.98
     -
     - 59.71
     - dB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - SFDR, same sine
     -
     - 83.6
     -
     - dB
     - tt, no mismatch
     - model; model, 1 run
   * - SFDR, same sine
     - 71.2
     -
     - 84.2
     - dB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - Model against transistors, 16 DC inputs
     - 0
     - 0
     - 0
     - LSB
     - tt, ss, ff
     - model and transistors, array extracted; agree, 48 runs
   * - Logic setup slack
     - 0.369
     -
     -
     - ns
     - slow and fast Liberty corners, 5 % derate
     - routed logic; flow
   * - Logic hold slack
     - 0.148
     -
     -
     - ns
     - as setup
     - routed logic; flow
   * - Logic power
     -
     - 0.133
     -
     - mW
     - fast corner, default switching activity
     - routed logic; flow estimate

The unit capacitance is least at ff (cap low) and greatest at ss (cap high).
The comparator's noise exceeds the 0.25 LSB rms that the noise budget gave
it at ss and 125 C, and the SNDR there is still 2 dB above its 56 dB limit.
The slow Liberty corner of the flow is ss_n40C_1v60, because the cell
library has no 1.7 V view, and the fast one is ff_n40C_1v95.

5 Typical performance curves
============================

The curves below are typical performance of the converter. Each caption
names its run and its source.

.. figure:: datasheet_codes.png

   Code error of the 16 DC inputs at tt, ss and ff (transistors, array
   extracted; convert bench in the CI run of commit e779318, drawn by
   ``make datasheet-plots``).

.. figure:: linearity_dnl_inl.png

   DNL and INL by code density, 262,144 conversions (model at ss, -40 C,
   no mismatch; ``make linearity`` at commit e779318).

.. figure:: linearity_spectrum.png

   Spectrum of the 4096-point coherent sine, 385 cycles (model at ss,
   -40 C, no mismatch; ``make linearity`` at commit e779318).

.. figure:: datasheet_current.png

   Supply current by pin at tt (transistors, array extracted, logic as
   mapped sky130_fd_sc_hd cells; power bench in the CI run of commit
   e779318, drawn by ``make datasheet-plots``).

The layout of the array is shown in section 9.

6 Blocks
========

Each block is one hand-written SPICE subcircuit under cells/, and
netlists/adc_core.spice wires them with estimated loads for the wires
outside the drawn array. The table gives each block's content and the
figures that set its sizes. They are from the schematic. The top switch's
3.0 kOhm and the latch's 1.0 ns come from the switch_ron and comparator
benches at ss in CI. The others come from operating-point and ac runs of
each cell made when it was sized, which CI does not repeat.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cell
     - Content
     - Sizing
   * - cdac_array
     - 32 separate cap_mim_m3_1 units, 4 x 4 um
     - 34.4 fF a unit, Ctot 1.10 pF; unit sigma 0.12 %; kT/C 61 uV
   * - rstring
     - 32 res_high_po segments, w 2.85 um, l 12.1 um
     - 1.52 kOhm a segment, 24.6 uA at tt; segment sigma 0.35 %
   * - tap_mux
     - 32 LVT transmission gates with local inverters
     - nmos 1/0.15 for the low taps, pmos 4/0.35 from 0.8 V up
   * - bp_driver
     - sampling and tap LVT gates, pmos to VREF, nmos to VSS
     - break-before-make from skewed pmos gate inverters
   * - top_switch
     - LVT nmos 4/0.3 and pmos 10/0.5
     - 3.0 kOhm at ss, 1.7 V, -40 C; pmos at l 0.5 for 2 pA off at ff, 125 C
   * - bias
     - 77 kOhm res_high_po from VREFR into an LVT diode, 4/1
     - 8.0 uA at tt, no VDD in the cell
   * - preamp
     - LVT pair of 4 x 7.5/0.5 a side, 28 kOhm poly loads, tail of five bias units
     - 38 uA, gain 10 at tt; pair sigma 2.0 mV
   * - latch
     - StrongARM (pair 4/0.3), equal inverter pairs, NAND SR latch
     - resolves 0.1 LSB in 1.0 ns at ss

Every switch that passes a mid-rail or upper voltage uses LVT devices sized
at ss, 1.7 V, -40 C at its worst node voltage (design review R5). Standard-Vt
devices there would have no overdrive near 0.9 V and near tap 31.

7 Stability and start-up
========================

The preamplifier is open loop and no block contains a feedback amplifier, so
no stability figure applies. No block is self-biased. The bias cell is a
res_high_po resistor from VREFR into a diode-connected nfet, which has one
operating point, so no start-up figure applies either. Every transient
bench nevertheless starts from a supply ramp rather than an operating point.

8 Verification
==============

Every transistor bench is a plain ngspice deck under benches/ and runs
through `signoff`. The converter benches run the logic in d_cosim on Icarus,
inside a bench wrapper that delays every control output by 20 ns and LCLK by
0.5 ns, and start with a 100 ns supply ramp. The model, agree, logic and flow
benches are commands that `signoff` runs once a corner and seed. The table
lists each bench and the rows that it feeds.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - What it does
     - Rows
   * - convert
     - holds VIN at the far end of the range through start-up and reset, steps it to the input at the first frame's cycle 0 and judges that conversion; prints the code error and the range of the top plate
     - convert_typical, codes_16dc, top_plate_low, top_plate_high
   * - testmode
     - forced code; a bench tester searches VIN by halving around the ideal transition down to 1/8 LSB, from +/-8 LSB in 7 test frames at code 1 and from +/-2 LSB in 5 at every other code
     - testmode_flip, offset_no_trim, smp_before_lclk
   * - ripple
     - four mid-scale conversions on a quiet VDD, four with 25 mV of 1.37 MHz added
     - ripple_code_shift
   * - power
     - the logic as its mapped sky130_fd_sc_hd netlist in transistors; average over one whole frame
     - supply_current
   * - model
     - block runs at the run's corner and seed, then the model: a 262,144-conversion ramp and a 4096-point coherent sine
     - dnl_model, missing_codes_model, sndr_model, dnl_stretch, sfdr_stretch, dnl_model_typical
   * - agree
     - block runs with no mismatch and no noise give the model's code of one input; the convert deck gives the transistors' code of the same input
     - model_agreement
   * - logic
     - Icarus: sar_logic around the core model with ideal parameters, every code of the normal frame and both sides of every transition in the test frame; reset at power-up and in mid-frame with every output watched for x and z
     - logic_bench, logic_bench_checks, logic_reset
   * - flow
     - the stock OpenROAD flow (sky130hd) on sar_logic, timed at its slow and fast Liberty corners with a 5 % derate
     - flow_setup_slack, flow_hold_slack, flow_violations
   * - comparator
     - 0.1 LSB decisions right after full-scale ones
     - comparator_decisions
   * - comp_offset
     - comparator with both arrays and top switches; bisection of the bottom-plate step for each seed
     - comparator_offset
   * - settle
     - MSB and tap-31 steps of the DAC at ss
     - settle_msb, settle_tap31
   * - switch_ron
     - each switch's resistance over 0 to 1.2 V at ss
     - ron_sample, ron_up, ron_dn, ron_tap, ron_mux, ron_top
   * - droop
     - top plate held at 0.3 and 1.5 V with the switch off, at ff
     - top_droop
   * - array_ac
     - each unit's capacitance from its pin to TOP, extracted array
     - unit_spread (signoff/cdac_array.toml)

8.1 Real-number model
---------------------

model/adc_core.sv models the analog core with the pins of
netlists/adc_core.spice, so the real sar_logic RTL runs around it. When
SMP_TOP falls the top plate's charge is frozen with VIN and a kT/C draw for
each array. At each rising edge of LCLK every unit's bottom plate is at VREF,
at the selected tap of the string or at ground, and the decision compares
the top plates' difference with the comparator's offset and a seeded
Gaussian noise draw. The parameters come from block runs at the same corner,
temperature and seed (scripts/blocks.py). These are each unit's capacitance
from its pin to TOP on the extracted array, the rest of TOP's and TOPD's
capacitance from the whole core, every string tap with the bias on VREFR,
VREFR's and VREF's DC drops, the comparator's offset by a bisection, and its
input-referred noise, an estimate from .noise over the preamplifier's band
because ngspice's devices are silent in transient. The model is built once
with Verilator (`make model`) and converts 118,700 to 130,700 inputs a
second on one core (the 41 model runs of the CI run of commit e779318).

8.2 Planted faults
------------------

Five planted faults are applied to copies of the project by `signoff`, each
as a patch that says it is a deliberate test bug. The table gives each fault
and the item that must fail.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Must fail
   * - fault_circuit
     - a tap-mux pmos drawn with the standard-Vt model
     - ron_mux
   * - fault_circuit_model
     - one string segment drawn 18.1 um long instead of 12.1 um
     - dnl_model_typical (a figure of the model)
   * - fault_logic
     - the trial bit is kept on a 0 decision
     - logic_bench
   * - top_via_missing
     - a missing via on the array's top-plate route
     - LVS of cdac_array
   * - shield_gap
     - a missing shield under a TOP line
     - unit_spread

9 Layout of the array
=====================

The array is drawn by layout/cdac_array.tcl in Magic from the kit's
cap_mim_m3_1 generator, one 4 x 4 um unit at a time, and measures
70 x 43.4 um. The 32 units sit in an 8 x 4 grid inside a ring of 28 dummy
units with both plates at VSS. Each thermometer pair (units 2k and 2k+1) is
point-symmetric about the array's centre, so a linear gradient cancels in
every pair. A 0.1 % gradient in any direction gives 0.016 LSB of INL with
this placement, against 0.17 LSB for the same tiles filled row by row
(`make layout`). TOP runs on metal5, one line a column joined at the north
edge, with metal5 VSS lines between the TOP lines and a metal4 VSS sheet
below them. Each bottom plate leaves on its own metal2 lead at the south
edge.

.. figure:: cdac_array.png

   The drawn unit array (generated by `make layout`).

10 Limitations
==============

The held top plate droops 4.04 LSB over 2 us at ff, 1.7 V, 125 C with TOP at
1.5 V, because the top switch's LVT pmos then sees only 0.2 V of reverse gate
drive (``make crossings`` at commit ead359f, transistors, array extracted).
In conversion the top plate reaches at most 1.40 V at a 1.7 V supply, and only for the first
decision's cycle. Both far-end conversions are exact at every crossing.
Three changes of the top switch were tried (two pmos in series, a
standard-Vt pmos, and a bootstrapped nmos with no pmos) and none holds every
figure. The bootstrapped nmos mends the leak but needs its capacitor charged
before the first hold, which the reset does not do, so the miss stands on
signoff/pending with its best figure.

The power figure leaves out the logic's junction and wire capacitance,
because the cell library's netlists carry no junction areas. The 78.6 uA
(power bench, CI run of commit e779318) holds the logic's current without
that capacitance. The logic's share was not measured separately.

The model's comparator noise is an estimate from .noise over the
preamplifier's band, because ngspice's devices make no noise in transient
and it has no periodic noise analysis. The model holds no settling error,
so its figures hold only while the DAC settles within its half cycle, which
the settle bench shows at ss.
