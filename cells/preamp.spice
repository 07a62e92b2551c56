* ============================================================================
* preamp.spice   resistively loaded preamplifier ahead of the latch
* ============================================================================
.subckt preamp INP INN VBN OUTP OUTN VDD VSS

* ---- input pair, four fingers a side ---------------------------------------
XM1A  OUTN  INP  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58   ; 15 um2 a side: pair sigma 2.0 mV
XM1B  OUTN  INP  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM1C  OUTN  INP  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM1D  OUTN  INP  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM2A  OUTP  INN  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58   ; LVT: tail node 0.28 V at ss with a 0.9 V input
XM2B  OUTP  INN  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM2C  OUTP  INN  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM2D  OUTP  INN  TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.5  ad=2.175  as=2.175  pd=15.58  ps=15.58

* ---- loads -----------------------------------------------------------------
XRL1A  VDD  rl1   VSS  sky130_fd_pr__res_high_po  w=0.69  l=28.5   ; 28 kOhm a side: gain 10, outputs near VDD - 0.5 V
XRL1B  rl1  OUTP  VSS  sky130_fd_pr__res_high_po  w=0.69  l=28.5
XRL2A  VDD  rl2   VSS  sky130_fd_pr__res_high_po  w=0.69  l=28.5
XRL2B  rl2  OUTN  VSS  sky130_fd_pr__res_high_po  w=0.69  l=28.5

* ---- tail, five bias units -------------------------------------------------
XMT1  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58   ; 5 x 8 uA, 38 uA left at the tail node
XMT2  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMT3  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMT4  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
XMT5  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=4  l=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
.ends preamp
