* top_switch: holds the array's top plate at VCM while RST is high.
* Ports: TOP (top plate), VCM (0.9 V), RST (active high, 0/VDD from
* dac_bridge), VDD, VSS. The dummy side uses the same cell.
* The switch only ever conducts at 0.9 V, its worst node for a
* transmission gate at ss, 1.7 V, -40 C (R5), so both devices are LVT.
* Off: nmos gate 0 V (Vgs <= -0.3 V while TOP stays above 0.3 V), pmos gate
* at VDD (Vsg <= -0.3 V while TOP stays below VDD - 0.3 V; at ss, 1.7 V a
* first-decision TOP of 1.5 V gives -0.2 V, where leakage is negligible).
* No bootstrap: the LVT gate gives 1.87 kOhm at 0.9 V at ss, 1.7 V, -40 C.
* Scratch runs (plain ngspice, the kit's combined models, not sign-off):
*   sampling path at ss, 1.7 V, -40 C, 32 bp_drivers, 10 kOhm and 0.5 pF at
*   VIN, 1 kOhm to VCM: tau 23.8 ns (63 % point), 0.1 LSB in 213 ns;
*   droop at ff, 1.9 V, 125 C, switch off, 1.14 pF on TOP at 0.62, 0.90 and
*   1.19 V: -0.045 LSB over 2 us (limit 0.25 LSB).
.subckt top_switch TOP VCM RST VDD VSS
XN1 TOP RST VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; nmos: Vgs 0.8 V at 0.9 V, about 14 kOhm at ss (1 um device swept, scaled); helps the pmos
XP1 TOP RSTB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; pmos: Vsg 0.9 V, about 2.8 kOhm at ss (scaled likewise); the gate together 1.87 kOhm (switch resistance bench, ss)
XIN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; RST complement, 2x minimum for the 10 um pmos gate
XIP RSTB RST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; RST complement pull-up
.ends top_switch
