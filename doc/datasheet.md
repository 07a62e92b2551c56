# bankcapsar datasheet

10-bit, 500 kS/s successive-approximation ADC on SKY130 at 1.8 V

## 1 Description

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

## 2 Pins

The converter has the following pins.

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.7 to 1.9 V |
| VSS | supply | ground |
| VREF | reference | 1.2 V for the bottom-plate drivers, switching charge only |
| VREFR | reference | 1.2 V for the string and the comparator bias, DC load |
| VCM | reference | 0.9 V, the top plates' reset level |
| VIN | analog input | 0 to 1.2 V |
| CLK | input | 8 MHz clock, 16 cycles a conversion |
| RST_N | input | asynchronous reset, active low |
| TEST_EN | input | selects the 5-cycle forced-code frame at the next frame start |
| FCODE[9:0] | input | the forced code of a test frame |
| DOUT[9:0] | output | the last code, updated at cycle 14 (normal) or 4 (test) |
| DONE | output | high for one cycle when DOUT is updated |
| CMP_OUT | output | the comparator's decision of the last test frame |

VREF and VREFR are both 1.2 V and should come from one source through
separate routes. The string's 24.6 uA flows in VREFR only, so its drop does
not reach the drivers and gives no gain error (design review R2).

## 3 Operation

### 3.1 Transfer function

A code D is split into M = D[9:5] and L = D[4:0]. Units 0 to M-1 are driven
to VREF, unit M to the string tap L (L/32 of VREFR) and units M+1 to 31 to
ground, so the DAC level is D x LSB with LSB = VREF/1024 = 1.172 mV. The
ideal code of an input is floor(VIN/LSB), limited to 0 to 1023, and the
transition into code k lies at k x LSB. After sampling, the top plate moves by
a(Vdac - VIN), where a = Ctot/(Ctot + Cpar) is the array's attenuation
(about 0.9). The decision is 1 when the top plate is below the dummy plate,
that is, when VIN is above the DAC level, and the trial bit is then kept.

### 3.2 Normal frame

Cycles are numbered at the rising edges of CLK. The table gives the normal
frame of 16 cycles.

| Cycle | Action |
|---|---|
| 0 to 2 | sampling: SMP_TOP and SMP high, every driver open |
| 3 | SMP_TOP falls (top plate opens first), SMP falls at the falling edge |
| 4 | mid code 512 applied, the drivers enabled |
| 4 to 13 | one decision a cycle: code updated at the rising edge, LCLK high in the second half, CMP taken at the next rising edge |
| 14 | DOUT and DONE updated |
| 15 | drivers open, SMP_TOP high; SMP rises at the next cycle 0 |

The half cycle from a control edge to LCLK (62.5 ns) is shared by the logic
(20 ns at the slow corner), the DAC and VREFP (35 ns, tap path 30 ns) and the
preamplifier (design review R4).

### 3.3 Test frame

With TEST_EN high at a frame start, the frame has five cycles on the same
edges. Cycles 0 and 1 sample, SMP_TOP falls at 2 and SMP at 2.5, FCODE is
applied at 3 with LCLK in the second half, and at 4 CMP_OUT takes the
decision, DOUT takes FCODE and the top switch closes. CMP_OUT is therefore 1
when VIN lies above the transition into FCODE. A tester searches VIN for the
input at which CMP_OUT changes and compares it with FCODE x LSB.

### 3.4 Reset

While RST_N is low, SMP_TOP and SMP are held high, so the bottom plates track
VIN and the top plates sit at VCM, every driver is open, and DOUT, DONE and
CMP_OUT are 0 (design review R6). The first frame starts at the first rising
edge of CLK after RST_N rises.

## 4 Blocks

Each block is one hand-written SPICE subcircuit under cells/, and
netlists/adc_core.spice wires them with the wire loads that the layout does
not yet hold. The table gives each block's content and the figures that set
its sizes. They are from the schematic. The top switch's 3.0 kOhm and the
latch's 1.0 ns come from the switch_ron and comparator benches at ss in the
CI run of 7494064. The others come from operating-point and ac runs of each
cell made when it was sized, which CI does not repeat.

| Cell | Content | Sizing |
|---|---|---|
| cdac_array | 32 separate cap_mim_m3_1 units, 4 x 4 um | 34.4 fF a unit, Ctot 1.10 pF; unit sigma 0.12 %; kT/C 61 uV |
| rstring | 32 res_high_po segments, w 2.85 um, l 12.1 um | 1.52 kOhm a segment, 24.6 uA at tt; segment sigma 0.35 % |
| tap_mux | 32 LVT transmission gates with local inverters | nmos 1/0.15 for the low taps, pmos 4/0.35 from 0.8 V up |
| bp_driver | sampling and tap LVT gates, pmos to VREF, nmos to VSS | break-before-make from skewed pmos gate inverters |
| top_switch | LVT nmos 4/0.3 and pmos 10/0.5 | 3.0 kOhm at ss, 1.7 V, -40 C; pmos at l 0.5 for 2 pA off at ff, 125 C |
| bias | 77 kOhm res_high_po from VREFR into an LVT diode, 4/1 | 8.0 uA at tt, no VDD in the cell |
| preamp | LVT pair of 4 x 7.5/0.5 a side, 28 kOhm poly loads, tail of five bias units | 38 uA, gain 10 at tt; pair sigma 2.0 mV |
| latch | StrongARM (pair 4/0.3), equal inverter pairs, NAND SR latch | resolves 0.1 LSB in 1.0 ns at ss |

Every switch that passes a mid-rail or upper voltage uses LVT devices sized
at ss, 1.7 V, -40 C at its worst node voltage (design review R5). Standard-Vt
devices there would have no overdrive near 0.9 V and near tap 31.

## 5 Characteristics

The figures below come from the CI run of commit 7494064 (`signoff run
signoff/bankcapsar.toml` and `signoff run signoff/cdac_array.toml` on a
clean clone), from transistors with the unit array extracted from its
layout and every other block from its schematic with estimated wire loads.
Typical is tt, 1.8 V, 27 C. The least and greatest values are over the
corners tt, ss (1.7 V, -40 C) and ff (1.9 V, 125 C) unless a row says
otherwise.

| Parameter | Least | Typical | Greatest | Unit | Conditions |
|---|---|---|---|---|---|
| Resolution | | 10 | | bit | |
| Conversion rate | | 500 | | kS/s | CLK 8 MHz, 16 cycles |
| Input range | 0 | | 1.2 | V | VREF = 1.2 V |
| Supply | 1.7 | 1.8 | 1.9 | V | |
| Temperature | -40 | | 125 | C | |
| Code error, 16 DC inputs | 0 | 0 | 0 | LSB | 48 conversions, each the first after reset |
| Test-mode transition error | 0.0625 | | 0.3125 | LSB | codes 0, 31, 32, 511, 512, 1023 |
| Offset, no trim, worst of 20 seeds | | | 3.81 | LSB | tt |
| Comparator offset, sigma of 20 seeds | | 2.08 | | mV | at the comparator's input, tt |
| Code shift, 50 mVpp 1.37 MHz on VDD | | | 0 | LSB | ss, 1.8 V, 125 C |
| Supply current, all pins | | 78.6 | | uA | VDD 45.5, VREFR 32.6, VREF 0.49 uA |
| MSB step settling to 0.1 LSB | | | 7.51 | ns | ss |
| Tap-31 step settling to 0.1 LSB | | | 11.91 | ns | ss |
| Top-plate droop over 2 us | | | 0.197 | LSB | ff, TOP at 1.5 V, referred to VIN |
| Least top-plate voltage | 0.165 | | | V | ss, 1.199414 V input |
| Unit capacitance, extracted | 30.85 | 36.02 | 41.76 | fF | ff, tt, ss |
| Unit spread about the mean | | | 0.0005 | % | extracted routing |
| Top-plate capacitance to VSS in the array | | 122.6 | | fF | extracted, tt |

The unit capacitance is least at ff (cap low) and greatest at ss (cap high).
The top plate's own capacitance to VSS comes from `signoff extract
signoff/cdac_array.toml cdac_array`.

## 6 Verification

Every bench is a plain ngspice deck under benches/ and runs through
`signoff`. The converter benches run the logic in d_cosim on Icarus, inside
a bench wrapper that delays every control output by 20 ns and LCLK by
0.5 ns, and start with a 100 ns supply ramp. The table lists each bench and
the rows that it feeds.

| Bench | What it does | Rows |
|---|---|---|
| convert | holds VIN at the far end of the range through start-up and reset, steps it to the input at the first frame's cycle 0 and judges that conversion; prints the code error and the range of the top plate | convert_typical, codes_16dc, top_plate_low, top_plate_high |
| testmode | forced code; a bench tester searches VIN by halving from +/-16 LSB around the ideal transition down to 1/8 LSB in 8 test frames | testmode_flip, offset_no_trim, smp_before_lclk |
| ripple | four mid-scale conversions on a quiet VDD, four with 25 mV of 1.37 MHz added | ripple_code_shift |
| power | the logic as its mapped sky130_fd_sc_hd netlist in transistors; average over one whole frame | supply_current |
| comparator | 0.1 LSB decisions right after full-scale ones | comparator_decisions |
| comp_offset | comparator with both arrays and top switches; bisection of the bottom-plate step for each seed | comparator_offset |
| settle | MSB and tap-31 steps of the DAC at ss | settle_msb, settle_tap31 |
| switch_ron | each switch's resistance over 0 to 1.2 V at ss | ron_sample, ron_up, ron_dn, ron_tap, ron_mux, ron_top |
| droop | top plate held at 0.3 and 1.5 V with the switch off, at ff | top_droop |
| array_ac | each unit's capacitance from its pin to TOP, extracted array | unit_spread (signoff/cdac_array.toml) |

The block benches also run at the crossings of the specification's ranges
(`make crossings`, outside CI). Their figures are in doc/crossings.md. The
held-top-plate droop misses there at a 1.7 V supply and 125 C (section 8).

Three planted faults are applied to copies of the project by `signoff`. A
tap-mux pmos drawn with the standard-Vt model must fail ron_mux, a missing
top-plate via must fail LVS of the array, and a missing shield under a TOP
line must fail unit_spread.

## 7 Layout of the array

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

![The drawn unit array, generated by make layout](cdac_array.png)

## 8 Limitations

The held top plate droops 4.04 LSB over 2 us at ff, 1.7 V, 125 C with TOP at
1.5 V, because the top switch's LVT pmos then sees only 0.2 V of reverse gate
drive. In conversion the top plate reaches at most 1.40 V at a 1.7 V supply,
and only for the first decision's cycle. Both far-end conversions are exact
at every crossing. A bootstrapped nmos top switch would remove the pmos and
is not built.

The real-number model, the agreement bench, the logic's own bench and the
OpenROAD flow are not built yet. signoff/pending lists them.
