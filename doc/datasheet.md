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
its sizes.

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
