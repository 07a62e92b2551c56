* ============================================================================
* bias.spice   preamp tail reference from VREFR
* ============================================================================
.subckt bias VREFR VSS VBN

* ---- resistor, 77 kOhm in four folds ---------------------------------------
XR1  VREFR  r1   VSS  sky130_fd_pr__res_high_po  w=0.69  l=39.5   ; 19.2 kOhm; 8.0 uA at tt with 0.61 V across all four
XR2  r1     r2   VSS  sky130_fd_pr__res_high_po  w=0.69  l=39.5
XR3  r2     r3   VSS  sky130_fd_pr__res_high_po  w=0.69  l=39.5
XR4  r3     VBN  VSS  sky130_fd_pr__res_high_po  w=0.69  l=39.5

* ---- diode, unit of the tail mirror ----------------------------------------
XMD  VBN  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   ; W/L 4: a copy stays in saturation at 0.28 V; LVT leaves most of VREFR on R
.ends bias
