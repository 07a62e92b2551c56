* ============================================================================
* bp_driver.spice   bottom-plate switch of one DAC unit
* ============================================================================
.subckt bp_driver VDD VSS VREF VREFN VDDQ VIN VREFP SMP SMPB UP DN TAP B
* The nmos switches sit in an isolated p-well on VREFN and the pmos switches
* in an n-well on VREF, so that no junction on B or VIN faces VSS or VDD.
* SMP and SMPB come from the core's quiet buffer, between VREFN and VDDQ,
* and the UP and TAP pmos gates are pulled down to VREFN: a move of VSS
* reaches B through the gates' overlap only.

* ---- switches on B ---------------------------------------------------------
* UP and DN pull equally hard, so that when the mid code meets a sampled
* input the plates held at their level do not follow TOP (P1).
XNS  VIN    SMP   B     VREFN sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   ; VIN 0 to 0.7 V
XPS  VIN    SMPB  B     VREF  sky130_fd_pr__pfet_01v8_lvt  w=2    l=0.35  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; VIN 0.8 to 1.2 V; under 1 ns of the sampling tau
XPU  B      PG    VREF  VREF  sky130_fd_pr__pfet_01v8      w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; UP: Vsg 1.2 V, 3.5 kOhm at ss
XND  B      DG    VREFN VREFN sky130_fd_pr__nfet_01v8      w=0.6  l=0.3   ad=0.174  as=0.174  pd=1.78  ps=1.78   ; DN: Vgs = VDD, 2.5 kOhm at ss
XNT  VREFP  TAP   B     VREFN sky130_fd_pr__nfet_01v8_lvt  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   ; taps 0 to 0.7 V
XPT  VREFP  TAPB  B     VREF  sky130_fd_pr__pfet_01v8_lvt  w=4    l=0.35  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; taps 0.8 to 1.16 V, as a tap-mux gate

* ---- local gate drive, standard Vt -----------------------------------------
* The logic switches UP, DN and TAP of a unit on one clock edge, and its
* UP outputs can lag its DN outputs. Each gate of the UP and DN switches
* therefore comes from a local skewed inverter (fast turn-off, slow
* turn-on), so that a switch turns on later than the others turn off and
* the UP and DN switches of the array turn on together.
XI2N  PG    UP    VREFN  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; slow turn-on of the UP pmos
XI2P  PG    UP    VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58   ; fast turn-off
XI4N  DNB   DN    VREFN  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; DN's polarity
XI4P  DNB   DN    VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XI5N  DG    DNB   VREFN  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; fast turn-off of the DN nmos
XI5P  DG    DNB   VDD    VDD  sky130_fd_pr__pfet_01v8  w=0.42  l=0.5   ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; slow turn-on, with the UP pmos
XI3N  TAPB  TAP   VREFN  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=1     ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; slow turn-on of the TAP pmos
XI3P  TAPB  TAP   VDD    VDD  sky130_fd_pr__pfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58   ; fast turn-off of the 4 um pmos
.ends bp_driver
