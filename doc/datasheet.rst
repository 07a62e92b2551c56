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
input pair, followed by a StrongARM latch and an SR latch. An NR pin on both
cells selects a quiet setting for a 12-bit mode, and the converter ties it
low. The SAR logic is synthesisable SystemVerilog.

The block diagram below shows the analog core (netlists/adc_core.spice) with
the bench's source impedances on the inputs, and the logic beside it.

::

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
     - ground of the supply, the logic and the substrate; it may move
       against the references' ground (section 3.5)
   * - VREF
     - reference
     - 1.2 V for the bottom-plate drivers, switching charge only
   * - VREFR
     - reference
     - 1.2 V for the string and the comparator bias, DC load
   * - VREFN
     - reference
     - the quiet reference ground: the DAC's low level, the dummy's plates,
       the array's shields and the quiet supply's capacitor; switching
       charge only. Take it to the ground of VIN, VREF and VCM
   * - VREFRN
     - reference
     - the string's foot, its 24.6 uA of DC return (tt); take it to the
       same ground by a route of its own
   * - VCM
     - reference
     - 0.9 V, the top plates' reset level
   * - VIN
     - analog input
     - 0 to 1.2 V, not above VREF: the sampling pmos's n-well is on VREF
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
review R2). In the same way VREFN and VREFRN are both the references'
ground, by separate routes: the string's DC returns by VREFRN only, so that
it does not move the DN units against the dummy (design review W4). VIN and
VCM are referred to that ground, not to VSS. Inside, VDDQ is VDD through
10 kOhm onto 5 pF to VREFN; it drives the sampling and top switches, so
that a move of VSS against the references' ground does not reach the
sampled charge (design review T10, W1).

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
(0.79 to 0.83 with the extracted array, section 4). The decision is 1 when
the top plate is below the dummy plate, that is, when VIN is above the DAC
level, and the trial bit is then kept.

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

3.5 Grounds
-----------

VSS is the supply's and the logic's return and the substrate, and beside
switching cores it moves against the ground that VIN, VREF and VCM are
referred to. Every node that holds the sampled charge faces that ground
instead: the DN units switch to VREFN, the dummy's plates, the array's
shields and a metal1 sheet under the array are on VREFN, the switches'
wells are on VREFN, VREF, VREFR or VDDQ, the sampling and top switches are
driven between VREFN and VDDQ, a supply filtered from VDD onto VREFN inside
the IP, and every other pmos gate is pulled down to VREFN. The preamplifier's input pair
sits in a p-well on VREFN, and a clamp across its outputs keeps its
conducting device out of triode at a large trial, where its gate-drain
capacitance would tie a top plate to VDD. The logic, the comparator's loads
and tail, and the latch stay on VDD and VSS. The bounce rows of section 4
hold the change of TOPD - TOP at the decisions under 50 mVpp of VSS at
1.37 and 97.17 MHz (design note "VSS reached the top plates by many paths:
the ground-bounce budget and its fix").

4 Electrical characteristics
============================

The figures below come from the CI run of commit eebfd58 (``.ci/run`` on a
clean clone, ``signoff run signoff/bankcapsar.toml``, SIGNOFF PASS), read
from its sign-off table and the logs of its runs. The transistor figures
come from the converter with the unit array extracted from its layout
(capacitance only) and every other block from its schematic with estimated
wire loads. The comparator benches load the comparator with two extracted
arrays. The model figures come from the real-number model with parameters
from block runs at the same corner and seed. Typical is tt, 1.8 V, 27 C, ss
is 1.7 V and -40 C, and ff is 1.9 V and 125 C, unless a row says otherwise.
The last column names the source and the bench.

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
     - tt, ss, ff, each the first conversion after reset, acquired from the far end of the range
     - transistors, array extracted; convert, 48 runs
   * - Test-mode transition error
     - 0.0625
     -
     - 0.1875
     - LSB
     - codes 0, 31, 32, 511, 512 and 1023 at tt, ss, ff (greatest at ff, code 512)
     - transistors, array extracted; testmode, 18 runs
   * - Offset with no trim, worst of 20 seeds
     -
     -
     - 3.31
     - LSB
     - tt, transition into code 1
     - transistors, array extracted; testmode, 20 runs
   * - Model's transition against the transistor flip
     - 0.034
     -
     - 0.048
     - LSB
     - codes 1 and 512 at tt, ss, ff
     - model and transistors, array extracted; transition, 6 runs
   * - Comparator offset, sigma of 20 seeds
     -
     - 2.14
     -
     - mV
     - tt, referred to VIN through the attenuation that each run measures (0.763 to 0.766)
     - transistors, arrays extracted; comp_offset, 20 runs
   * - Comparator wrong decisions, 0.1 LSB after full-scale overdrive of either sign and after a 0.1 LSB decision of the same sign
     -
     - 0
     - 0
     -
     - tt, ss, ff, 0.1 LSB at VIN
     - transistors, arrays extracted; comparator, 3 runs
   * - Code shift, 50 mVpp of 1.37 MHz on VDD
     -
     -
     - 0
     - LSB
     - ss, 1.8 V, 125 C, mid-scale input; every rippled code is also 0 LSB from the ideal code 512
     - transistors, array extracted; ripple
   * - Change of TOPD - TOP at the decisions, 50 mVpp on VSS against the references' ground
     -
     -
     - 0.41
     - LSB
     - ss, 1.8 V, 125 C, 0.600586 and 1.119727 V at 1.37 and 97.17 MHz (0.24 to 0.33 LSB), and ff, 125 C, 0.600586 V at 97.17 MHz (0.41 LSB); referred to VIN
     - transistors, array extracted; bounce, 5 runs
   * - Code error, 50 mVpp on VSS against the references' ground
     -
     -
     - 0
     - LSB
     - the same runs; every disturbed code is the ideal code
     - transistors, array extracted; bounce, 5 runs
   * - Supply current, all pins
     -
     - 109.6
     -
     - uA
     - tt (VDD 76.5, VREFR 32.6, VREF 0.51 uA, VCM under 0.005 uA)
     - transistors, array extracted, logic as mapped cells; power
   * - Comparator current, 10-bit setting
     - 67.2
     - 76.8
     - 90.7
     - uA
     - ss, tt, ff; comparator and bias, from VDD and VREFR, LCLK low
     - transistors, arrays extracted; comp_quiet, 3 runs
   * - Comparator current, quiet setting
     - 126.5
     - 144.5
     - 167.4
     - uA
     - ss, tt, ff; NR high, 59.3, 67.7 and 76.6 uA above the 10-bit setting
     - transistors, arrays extracted; comp_quiet, 3 runs
   * - MSB step settling to 0.1 LSB
     -
     -
     - 2.44
     - ns
     - ss
     - transistors, array extracted; settle
   * - Tap-31 step settling to 0.1 LSB
     -
     -
     - 12.28
     - ns
     - ss
     - transistors, array extracted; settle
   * - Mid code onto floating plates, TOP settling to 0.1 LSB at VIN
     -
     -
     - 1.93
     - ns
     - ss, cycle 4 after a sample of 0 V, TSEL from tap 31 to tap 0
     - transistors, array extracted; settle
   * - Hand-over, TOP settling to 0.1 LSB at VIN
     -
     -
     - 20.45
     - ns
     - ss, cycle 9, one unit from VREF to the tap and one from the tap to VREFN as TSEL steps from tap 0 to tap 16
     - transistors, array extracted; settle
   * - Tap 0 to tap 16, tap unit settling to 3.75 mV
     -
     -
     - 23.88
     - ns
     - ss, 3.75 mV on the unit is 0.1 LSB at VIN
     - transistors, array extracted; settle
   * - Held top-plate droop over 2 us
     -
     -
     - 0.079
     - LSB
     - ff, TOP at 1.5 V (0.053 LSB at 0.3 V), referred to VIN
     - transistors, array extracted; droop, 2 runs
   * - Least top-plate voltage in conversion
     - 0.353
     -
     -
     - V
     - ss, 1.199414 V input
     - transistors, array extracted; convert
   * - VDD less the greatest top-plate voltage in conversion
     - 0.286
     -
     -
     - V
     - ss, 0.000586 V input
     - transistors, array extracted; convert
   * - Greatest top-plate voltage in conversion
     -
     -
     - 1.415
     - V
     - ff, 0.000586 V input (1.413 V at tt, 1.414 V at ss)
     - transistors, array extracted; convert
   * - Unit capacitance
     - 30.85
     - 36.02
     - 41.76
     - fF
     - ff, tt, ss
     - extracted array; convert block runs
   * - Attenuation of the top plate, plates to TOP
     - 0.801
     - 0.814
     - 0.833
     -
     - ff, tt, ss
     - transistors, array extracted; convert block runs
   * - Attenuation seen by the comparator, plates to TOPD - TOP
     - 0.756
     - 0.765
     - 0.786
     -
     - ff, tt, ss
     - transistors, arrays extracted; comparator, 3 runs
   * - VREFR drop through 20 Ohm
     - 0.58
     - 0.65
     - 0.73
     - mV
     - ss, tt, ff
     - transistors; convert block runs
   * - VREFRN rise through 20 Ohm, the string's foot
     - 0.45
     - 0.49
     - 0.54
     - mV
     - ss, tt, ff
     - transistors; convert block runs
   * - Comparator noise, referred to VIN
     - 0.120
     - 0.165
     - 0.201
     - LSB rms
     - ss and -40 C over 20 seeds, tt, ss and 125 C over 20 seeds; preamplifier and latch in quadrature
     - transistors, arrays extracted, .noise estimate; model block runs, 41 runs
   * - Comparator noise, quiet setting, referred to VIN
     - 0.185
     -
     - 0.285
     - LSB12 rms
     - ss at -40 C and at 125 C, NR high, preamplifier and latch in quadrature; LSB12 = VREF/4096
     - transistors, arrays extracted, .noise estimate; comp_noise, 2 runs
   * - Preamplifier recovery, quiet setting, to 0.1 LSB12 at VIN
     - 66.0
     - 91.5
     - 107.3
     - ns
     - ff, tt, ss, after a full-scale decision, from the plates' step until the output stays in the band, searched to the end of the latch's evaluation
     - transistors, arrays extracted; comp_quiet, 3 runs
   * - Preamplifier error 0.5 ns before LCLK, quiet setting, in units of 0.1 LSB12 at VIN
     - 0.010
     - 0.015
     - 0.015
     -
     - tt, after a full-scale decision; 0.010 at ss and 0.012 at ff
     - transistors, arrays extracted; comp_quiet, 3 runs
   * - Comparator wrong decisions, quiet setting, 0.1 LSB12 after full-scale overdrive of either sign and after a 0.1 LSB12 decision of the same sign
     -
     - 0
     - 0
     -
     - tt, ss, ff, decisions of two cycles
     - transistors, arrays extracted; comp_quiet, 3 runs
   * - DNL, code density
     -
     - 0.099
     -
     - LSB
     - tt, no mismatch
     - model; model, 1 run
   * - DNL, code density
     - 0.075
     -
     - 0.119
     - LSB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - INL, code density
     -
     - 0.078
     -
     - LSB
     - tt, no mismatch
     - model; model, 1 run
   * - INL, code density
     - 0.134
     -
     - 0.357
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
     - 59.71
     -
     - dB
     - tt, no mismatch
     - model; model, 1 run
   * - SNDR, 0.05 to 1.15 V at 46.997 kHz
     - 59.00
     -
     - 60.40
     - dB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - SFDR, same sine
     -
     - 83.1
     -
     - dB
     - tt, no mismatch
     - model; model, 1 run
   * - SFDR, same sine
     - 70.4
     -
     - 84.5
     - dB
     - ss, 20 seeds at -40 C and at 125 C
     - model; model, 40 runs
   * - Model against transistors, 16 DC inputs
     - 0
     - 0
     - 0
     - LSB
     - tt, ss, ff
     - model and transistors, array extracted; convert, 48 runs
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

The top plate is lowest just after the mid code is applied to a high
input. With the logic as its mapped sky130_fd_sc_hd netlist on transistors
driving the core (a copy of the power bench's deck converting 1.199414 V,
run by ngspice at commit d4c56e9), the least top-plate voltage is 0.355 V
at ss and 0.401 V at tt (design note "The top plate fell below 0.3 V when
the mid code met a high input").

The comparator's offset, decision and noise figures are referred to VIN
through the attenuation that each bench measures in the same run, from the
bottom plates to TOPD - TOP. It is about 6 % below the top plate's own
attenuation, because the preamplifier's drain-gate capacitance pulls TOPD
along with TOP (design note "The comparator sees less attenuation than the
model's TOP").

The comparator's noise is the preamplifier's and the latch's in quadrature,
the latch's divided by the preamplifier's gain. At ss and 125 C with no
mismatch the comp_noise bench gives 166.7 uV rms from the preamplifier
(gain 9.5, band 99 MHz) and 76.5 uV from the latch, 183.4 uV in all at the
comparator's input and 0.196 LSB at VIN. At ss and 125 C the 20 seeds of
the model bench give 0.195 to 0.201 LSB, within the 0.25 LSB rms of the
noise budget. The noise is greater at ff and 125 C, where the
preamplifier's gain is lowest (6.4 in the comparator bench, against 9.5 at
ss and 125 C), and the model bench does not run that corner. At -40 C the
comp_noise bench gives 103.8 and 41.4 uV, 0.121 LSB at VIN. The output
clamp's capacitance narrows the preamplifier's band (138 MHz at ss and
125 C in the CI run of commit 1e2088e, before the clamp), and with it the
noise.

The quiet setting (NR high) is for a 12-bit mode, in which a decision takes
two cycles. The converter ties NR low, so the quiet setting's rows
describe the comparator alone. In the quiet setting the preamplifier's band
falls to 13.2 MHz at ss and -40 C and to 11.9 MHz at ss and 125 C. At
125 C the comparator's noise is then 56.3 uV from the preamplifier and
35.8 uV from the latch, 66.7 uV in all (comp_noise bench, same run).

The slow Liberty corner of the flow is ss_n40C_1v60, because the cell
library has no 1.7 V view, and the fast one is ff_n40C_1v95.

5 Typical performance curves
============================

The curves below are typical performance of the converter. Each caption
names its run and its source.

.. figure:: datasheet_codes.png

   Code error of the 16 DC inputs at tt, ss and ff (transistors, array
   extracted and every other block from its schematic, which signoff names
   "schematic"; convert bench in the CI run of commit eebfd58, drawn by
   ``make datasheet-plots``).

.. figure:: linearity_dnl_inl.png

   DNL and INL by code density, 262,144 conversions, of the model without
   mismatch at tt (left) and of the seed with the greatest DNL of the run at
   ss, 125 C (seed 14, right), each named above its plots (model; model
   bench in the CI run of commit eebfd58, drawn by ``make
   datasheet-plots``).

.. figure:: linearity_spectrum.png

   Spectrum of the 4096-point coherent sine, 385 cycles, of the seed with
   the least SNDR of the run, seed 14 at ss, 125 C (SNDR 59.0 dB, SFDR
   71.4 dB; model; model bench in the CI run of commit eebfd58, drawn by
   ``make datasheet-plots``).

.. figure:: datasheet_current.png

   Supply current by pin at tt, 109.6 uA in all (transistors, array
   extracted, logic as mapped sky130_fd_sc_hd cells; power bench in the CI
   run of commit eebfd58, drawn by ``make datasheet-plots``).

The layout of the array is shown in section 9.

6 Blocks
========

Each block is one hand-written SPICE subcircuit under cells/, and
netlists/adc_core.spice wires them with estimated loads for the wires
outside the drawn array. The table gives each block's content and the
figures that set its sizes. They are from the schematic. The top switch's
3.0 kOhm, the bottom-plate switches' 3.5 and 2.5 kOhm, the latch's 1.0 ns
and integration times, and the preamplifier's gain and bands come from the
switch_ron, comparator, model and comp_noise
benches of the CI run of commit eebfd58. The others come from
operating-point and ac runs of each cell made when it was sized, which CI
does not repeat.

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
     - sampling and tap LVT gates, a pmos of 4/0.15 to VREF and an nmos of 0.6/0.3 to VREFN; nmos in a p-well on VREFN, pmos in n-wells on VREF; the UP and TAP pmos gates and the DN nmos gate from local inverters between VDD and VREFN (two for DN), the sampling gates from the core's quiet buffer
     - UP 3.5 kOhm and DN 2.5 kOhm at ss, about equal, and each gate's inverter slow to turn its switch on and fast to turn it off, so that the UP and DN switches of the array turn on together when the mid code meets the sampled input and the top plate stays within 0.3 to 1.5 V
   * - top_switch
     - LVT nmos 4/0.3 and pmos 10/0.5; in the core on VDDQ and VREFN, driven by SMP_TOP redrawn between them
     - 3.0 kOhm at ss, 1.7 V, -40 C; pmos at l 0.5 for 2 pA off at ff, 125 C
   * - bias
     - 77 kOhm res_high_po from VREFR into an LVT diode, 4/1
     - 8.0 uA at tt, no VDD in the cell
   * - preamp
     - LVT pair of 4 x 7.5/0.8 a side in a p-well on PW; loads of 20 kOhm a side, two 10 kOhm res_high_po segments (w 0.69, l 20); tail of five LVT legs of 7/1 on the bias; a clamp of two LVT pmos 4/0.35 across the outputs, each in an n-well on its source
     - tail 5 x 14 uA; gain 10.9 and band 127 MHz at tt, the clamp's capacitance included; pair sigma 1.6 mV; l sets the area, because w sets the Miller load on TOP
   * - preamp, quiet setting
     - five more tail legs of 7/1; a pmos of 8/0.15 across the upper segment of each load; 0.41 pF between the outputs (two crossed 10 x 10 um cap_mim_m3_1), each side through an LVT pmos of 48/0.35 and an nmos of 6/0.15, its plates held at VSS when off
     - twice the tail, half the load at the same output level; band 13.2 MHz at ss, -40 C
   * - latch
     - StrongARM (pair 4/0.3, tail 2/0.15), equal inverter pairs, NAND SR latch
     - resolves 0.1 LSB in 1.0 ns at ss; pair sigma 4.3 mV
   * - latch, quiet setting
     - an nmos capacitor of 32/1 (0.27 pF) switched onto each integrating node by a transmission gate, held at VSS when off
     - integrates 1.93 ns against 0.16 ns at ss, 125 C

netlists/adc_core.spice also holds the quiet supply and its buffers: VDDQ
is VDD through one 10 kOhm res_high_po segment onto 5 pF of pmos gate
(6 x 10/10) to VREFN, and two inverter pairs between VREFN and VDDQ redraw
SMP and SMP_TOP for the sampling and top switches, with one more stage for
the 32 sampling pmos gates (section 3.5).

Every switch that passes a mid-rail or upper voltage uses LVT devices sized
at ss, 1.7 V, -40 C at its worst node voltage (design review R5). Standard-Vt
devices there would have no overdrive near 0.9 V and near tap 31.

The two comparator cells have the pins below. NR selects the quiet setting
when high. netlists/adc_core.spice ties both NR pins to VSS, so the
converter always runs the 10-bit setting and NR is not a pin of the
converter.

.. list-table::
   :header-rows: 1
   :widths: 14 43 43

   * - Cell
     - Pins, in order
     - Connection in the core
   * - preamp
     - INP INN VBN NR OUTP OUTN VDD VSS PW
     - INP = TOPD, INN = TOP, VBN from the bias, NR = VSS, PW (the pair's p-well) = VREFN
   * - latch
     - INP INN CLK NR Q QB VDD VSS
     - INP and INN from the preamplifier's outputs, CLK = LCLK, NR = VSS, Q = CMP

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
0.5 ns, and start with a 100 ns supply ramp. The comparator benches load the
comparator with both extracted arrays and their top switches, and each
measures its own attenuation from the plates to TOPD - TOP. The convert,
model, transition, logic and flow benches are commands that `signoff` runs
once a corner and seed. The convert and transition benches run their
converter deck through the same header and netlist as the block runs, in
their own run folder, so that each run makes both the transistor figure and
the model's. The table lists each bench and the rows that it
feeds.

.. list-table::
   :header-rows: 1
   :widths: 12 58 30

   * - Bench
     - What it does
     - Rows
   * - convert
     - the convert deck holds VIN at the far end of the range through start-up and reset, steps it to the input at the first frame's cycle 0 and judges that conversion; then DC block runs with no mismatch and no noise give the noiseless model's code of the same input; prints both codes, their gap, the code error and the range of the top plate
     - convert_typical, codes_16dc, model_agreement, top_plate_range_low, top_plate_range_high, top_plate_low, top_plate_high
   * - testmode
     - forced code; a bench tester searches VIN by halving around the ideal transition down to 1/8 LSB, from +/-8 LSB in 7 test frames at code 1 and from +/-2 LSB in 5 at every other code
     - testmode_flip, offset_no_trim, smp_before_lclk
   * - ripple
     - a mid-scale conversion on a quiet VDD, then three with 25 mV of 1.37 MHz added, the logic's outputs following the rippled VDD; prints the code shift and each rippled code's distance from the ideal code
     - ripple_code_shift
   * - power
     - the logic as its mapped sky130_fd_sc_hd netlist in transistors; average over one whole frame
     - supply_current
   * - model
     - block runs at the run's corner and seed, then the model: a 262,144-conversion ramp and a 4096-point coherent sine; prints the comparator's noise at VIN from its noise block run
     - dnl_model, missing_codes_model, sndr_model, dnl_stretch, sfdr_stretch, dnl_model_typical, comparator_noise, comparator_noise_typical
   * - transition
     - DC block runs with no noise, then a bisection of the model's transition into the forced code to 1e-4 LSB, against the flip of the testmode deck, which the same run makes through the same header and netlist
     - model_transition
   * - logic
     - Icarus: sar_logic around the core model with ideal parameters, every code of the normal frame and both sides of every transition in the test frame; every fall of SMP while SMP_TOP is high counts as an order error; reset at power-up and in mid-frame with every output watched for x and z
     - logic_bench, logic_bench_checks, logic_reset
   * - flow
     - the stock OpenROAD flow (sky130hd) on sar_logic, timed at its slow and fast Liberty corners with a 5 % derate
     - flow_setup_slack, flow_hold_slack, flow_violations
   * - comparator
     - 0.1 LSB decisions at VIN right after full-scale ones of either sign, and a 0.1 LSB decision held for a second one, 10-bit setting; each decision judged on the SR latch's outputs and on the StrongARM's set and reset pulses
     - comparator_decisions
   * - comp_offset
     - bisection of the bottom-plate step for each seed, referred to VIN
     - comparator_offset
   * - comp_quiet
     - quiet setting: two-cycle decisions of 0.1 LSB12 at VIN right after full-scale ones of either sign and after a 0.1 LSB12 decision of the same sign, the preamplifier's error 0.5 ns before LCLK and its recovery time, searched to the end of the latch's evaluation, and the current of each setting
     - comparator_recovery_quiet, comparator_error_at_lclk_quiet, comparator_decisions_quiet
   * - comp_noise
     - the model's noise block run alone: .noise of the preamplifier and of the latch in its sensing phase, in both settings
     - comparator_noise_quiet
   * - settle
     - MSB and tap-31 steps of the DAC, the cycle-4 mid code onto floating plates, the cycle-9 hand-over and the step from tap 0 to tap 16, at ss
     - settle_msb, settle_tap31, settle_mid_code, settle_handover, settle_tap_mid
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
SMP_TOP falls the top plate's charge is frozen with the plates' input and a
kT/C draw for each array. The plates' input is VIN less its drop across the
source, which the drivers' leakage causes while sampling. If SMP falls while
SMP_TOP is still high, every decision of that sample is unknown. At each
rising edge of LCLK every unit's bottom plate is at VREF, at the selected
tap of the string or at ground, and the decision compares the top plates'
difference with the comparator's offset and a seeded Gaussian noise draw.
The parameters come from block runs at the same corner, temperature and
seed (model/blocks.py). These are each unit's capacitance from its pin to
TOP on the extracted array, the rest of TOP's and TOPD's capacitance from
the whole core, every string tap with the bias on VREFR, VREFR's and VREF's
DC drops, the input's drop at 14 points from 0 to 1.3 V, the comparator's
offset by a bisection, and its input noise. The noise is the
preamplifier's and the latch's in quadrature, each an estimate from .noise,
because ngspice's devices are silent in transient. VDD, VREF and VCM are
the run's own. The model is built once with Verilator (`make model`) and
converts 84,300 to 122,700 inputs a second on one core, with eight runs at
once (the 41 model runs of the CI run of commit eebfd58).

8.2 Planted faults
------------------

Six planted faults are applied to copies of the project by `signoff`, each
as a patch that says it is a deliberate test bug. The first four belong to
signoff/bankcapsar.toml and the last two to signoff/cdac_array.toml. The
table gives each fault, the item that must fail and the figure that caught
it in the CI run of commit eebfd58.

.. list-table::
   :header-rows: 1
   :widths: 20 38 20 22

   * - Fault
     - Slip
     - Must fail
     - Caught in CI
   * - fault_circuit
     - a tap-mux pmos drawn with the standard-Vt model
     - ron_mux
     - 346 kOhm at ss (limit 42)
   * - fault_circuit_model
     - one string segment drawn 18.1 um long instead of 12.1 um
     - dnl_model_typical (a figure of the model)
     - 0.494 LSB at tt (limit 0.3)
   * - fault_logic
     - the trial bit is kept on a 0 decision
     - logic_bench
     - 1022 failures (limit 0)
   * - fault_logic_order
     - SMP opened one cycle early, so the bottom plates open half a cycle before the top plate
     - logic_bench
     - 6151 failures (limit 0)
   * - top_via_missing
     - a missing via on the array's top-plate route
     - LVS of cdac_array
     - caught (faults check, 2 of 2 passed)
   * - shield_gap
     - a missing shield under a TOP line
     - unit_spread
     - caught (as above)

9 Layout of the array
=====================

The array is drawn by layout/cdac_array.tcl in Magic from the kit's
cap_mim_m3_1 generator, one 4 x 4 um unit at a time, and measures
70 x 43.4 um. The 32 units sit in an 8 x 4 grid inside a ring of 28 dummy
units with both plates at VREFN. Each thermometer pair (units 2k and 2k+1) is
point-symmetric about the array's centre, so a linear gradient cancels in
every pair. A 0.1 % gradient in any direction gives 0.016 LSB of INL with
this placement, against 0.17 LSB for the same tiles filled row by row
(`make layout` in the CI run of commit eebfd58). TOP runs on metal5, one
line a column joined at the north edge, with metal5 VREFN lines between the
TOP lines and a metal4 VREFN sheet below them. Each bottom plate leaves on
its own metal2 lead at the south edge. A metal1 sheet on VREFN lies under
the whole array, so that the bottom plates and their leads face VREFN, not
the substrate: 0.96 fF of substrate on the 32 plates together, against
34.4 fF without it (``signoff run signoff/cdac_array.toml`` at commit
e7224b6).
The array has no substrate tap.

.. figure:: cdac_array.png

   The drawn unit array (layout from layout/cdac_array.tcl, drawn by
   ``make datasheet-plots``).

10 Limitations
==============

The held top plate at 1.5 V with the switch off droops 4.18 LSB over 2 us
at ff, 1.7 V, 125 C, because the top switch's LVT pmos then sees
Vsg = -0.2 V and leaks (``make crossings`` on the circuits of commit
157fa48, transistors, array extracted). The other four crossings give
0.006 to 0.163 LSB (limit 0.25). A conversion does not hold the plate
there. At ff, 1.7 V, 125 C, with an input at the centre of code 1, the top
plate reaches at most 1.416 V, just after the mid code is applied, and
drifts 0.036 LSB from its charge-conservation value over the whole
conversion (``make crossings`` at commit d4c56e9, which gives the same
droop). Both far-end conversions are exact at every crossing. Three changes of the top switch were tried (two pmos in series, a
standard-Vt pmos, and a bootstrapped nmos with no pmos) and none holds
every figure. The bootstrapped nmos mends the leak but needs its capacitor
charged before the first hold, which the reset does not do, so the miss
stands on signoff/pending with its figures (design note "The held top
plate drooped 4 LSB at the 1.7 V hot crossings").

The same leak, over the 250 ns of a two-cycle decision at full scale, makes
the quiet setting miss at ff, 1.7 V, 125 C: the preamplifier's recovery
takes 172.2 ns (limit 167.5) and the 0.1 LSB12 decision after a full-scale
one of the same sign is wrong (same crossings run). With the top switch's
pmos left out of a copy of that run's deck, run by plain ngspice
(transistors, array extracted), it recovers in 81.6 ns with no wrong
decision. The preamplifier's output clamp, which the ground bounce
needs, keeps the input device out of triode, whose slowly settling output
had offset the leak before (1.74 LSB of droop there in ``make crossings``
at commit 5a85330, transistors, array extracted);
three clamps were tried (design note "The quiet setting missed its
recovery at ff, 1.7 V, 125 C: the top switch's leak"). The converter ties
the quiet setting off; both rows stand on signoff/pending.

The model holds TOPD at its sampled value and refers the comparator's
offset and noise to VIN through the comparator's own attenuation, from the
plates to TOPD - TOP, which the offset block run measures at the run's
corner and seed (0.765 at tt and 0.786 at ss in the CI run of commit
eebfd58). The noise row refers the same noise through the noise block run's
own attenuation, which differs from the offset run's by 0.09 % at ss and
-40 C (seed 1), so the model's noise at VIN differs from the judged figure
by as little.

The power figure leaves out the logic's junction and wire capacitance,
because the cell library's netlists carry no junction areas. The 109.6 uA
(power bench, CI run of commit eebfd58) holds the logic's current without
that capacitance. The logic's share was not measured separately.

The model's comparator noise is an estimate from .noise of the
preamplifier over its band and of the latch over its integration time,
because ngspice's devices make no noise in transient and it has no periodic
noise analysis. The model holds no settling error, so its figures hold only
while the DAC settles within its half cycle, which the settle bench shows at
ss.

The quiet setting was judged with the comparator alone. In the core the
kick of LCLK reaches TOP and TOPD unequally, which the quiet bench does not
hold, so its effect on a 12-bit decision is not measured (design note "A
slower latch moved the converter's test-mode flip at ff").
