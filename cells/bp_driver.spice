* bp_driver: the bottom-plate switch of one DAC unit.
* Ports: VDD VSS VREF VIN VREFP SMP UP DN TAP B
*   SMP high: B to VIN (LVT transmission gate, sampling)
*   UP  high: B to VREF (pmos; the unit's inverter is powered from VREF)
*   DN  high: B to VSS  (nmos)
*   TAP high: B to VREFP (LVT transmission gate, the string tap VREF')
* Controls are 0/VDD logic from dac_bridge; each drives only gates here.
* Worst node voltages: the sampling and TAP gates pass up to 1.2 V and are
* weakest near 0.9 V (R5, so LVT); the UP pmos always has its source at VREF
* (Vsg 1.2 V on) and the DN nmos at VSS (Vgs = VDD on): standard Vt.
* Break-before-make: the logic changes a unit's UP, DN and TAP on one clock
* edge. Each pmos gate comes from a skewed inverter (strong pull-up, weak
* long pull-down), so a pmos turns on later than it turns off; the nmos gates
* take their control directly. A scratch transient at ss, 1.7 V, -40 C (one
* driver, 40 fF on B, 200 ps control edges) gave: DN nmos off (DN at 0.45 V)
* 0.07 ns before the UP pmos is on (gate at VREF - 0.6 V); UP pmos off
* 0.09 ns before the TAP pmos is on; but the TAP nmos is on 0.12 ns before
* the UP pmos is off, a brief VREF-to-VREFP path through two devices near
* threshold. SMP is not interlocked: the logic lowers it half a clock before
* any driver turns on (the architecture, section Logic). 12 devices: the
* first cut's gate interlock (36 devices) made the converter benches too
* slow for CI (design note "The bottom-plate driver's interlock was too slow
* to simulate").
.subckt bp_driver VDD VSS VREF VIN VREFP SMP UP DN TAP B
* ---- switches on B ---------------------------------------------------------
XNS VIN SMP B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; sampling TG nmos: carries VIN 0 to 0.7 V
XPS VIN SMPB B VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; sampling TG pmos: carries VIN 0.8 to 1.2 V; one unit's RC is under 1 ns of the 35 ns path
XPU B PG VREF VREF sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; UP: Vsg 1.2 V, about 16 kOhm at ss: 0.7 ns tau on 45 fF
XND B DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   ; DN: Vgs = VDD, about 2 kOhm at ss
XNT VREFP TAP B VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TAP TG nmos: taps 0 to 0.7 V
XPT VREFP TAPB B VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TAP TG pmos: taps 0.8 to 1.16 V, same as a tap_mux gate
* ---- local complements from VDD, standard Vt -------------------------------
XI1N SMPB SMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; SMP complement, minimum
XI1P SMPB SMP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   ; drives the 2 um pmos gate
XI2N PG UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; UP gate pull-down, l=1: slow turn-on of the UP pmos (break-before-make)
XI2P PG UP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; UP gate pull-up, strong: fast turn-off
XI3N TAPB TAP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; TAP gate pull-down, l=1: slow turn-on of the TAP pmos
XI3P TAPB TAP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TAP gate pull-up, strong: fast turn-off of the 4 um pmos
.ends bp_driver
