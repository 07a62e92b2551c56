* ============================================================================
* top_switch.spice   holds a DAC top plate at VCM
* ============================================================================
.subckt top_switch TOP VCM RST VDD VSS

* ---- switch, LVT for the 0.9 V node ----------------------------------------
XN1  TOP   RST   VCM  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4   l=0.3   ad=1.16  as=1.16  pd=8.58   ps=8.58    ; 4.1 kOhm at ss; l=0.3 bin beats l=0.15
XP1  TOP   RSTB  VCM  VDD  sky130_fd_pr__pfet_01v8_lvt  w=10  l=0.5   ad=2.9   as=2.9   pd=20.58  ps=20.58   ; 7.4 kOhm at ss; l=0.5, not 0.35: 2 pA off at ff, 125 C

* ---- RST complement --------------------------------------------------------
XIN  RSTB  RST   VSS  VSS  sky130_fd_pr__nfet_01v8      w=1   l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58    ; 2x minimum for the 10 um gate
XIP  RSTB  RST   VDD  VDD  sky130_fd_pr__pfet_01v8      w=2   l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58
.ends top_switch
