* ============================================================================
* latch.spice   StrongARM latch with SR hold
* ============================================================================
.subckt latch INP INN CLK NR Q QB VDD VSS

* ---- clock buffer ----------------------------------------------------------
XMC1N  ckb  CLK  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; one small gate for the LCLK bridge
XMC1P  ckb  CLK  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMC2N  ck   ckb  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58   ; drives the tail and four reset gates
XMC2P  ck   ckb  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58  ps=4.58

* ---- StrongARM -------------------------------------------------------------
* tail
XM0  ts  ck  VSS  VSS  sky130_fd_pr__nfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58   ; resolves 0.1 LSB in 1.0 ns at ss

* input pair
XM1  d1  INP  ts  VSS  sky130_fd_pr__nfet_01v8  w=4  l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58   ; 1.2 um2: pair sigma 4.3 mV; inputs near VDD - 0.7 V
XM2  d2  INN  ts  VSS  sky130_fd_pr__nfet_01v8  w=4  l=0.3  ad=1.16  as=1.16  pd=8.58  ps=8.58

* cross-coupled pair
XM3  o1  o2  d1   VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; small, light o1 and o2
XM4  o2  o1  d2   VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM5  o1  o2  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; act last, so their mismatch counts least
XM6  o2  o1  VDD  VDD  sky130_fd_pr__pfet_01v8  w=1  l=0.25  ad=0.29  as=0.29  pd=2.58  ps=2.58

* reset to VDD while CLK is low
XM7   o1  ck  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58   ; 62 ns to reset: small
XM8   o2  ck  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM9   d1  ck  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XM10  d2  ck  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58

* ---- quiet setting (NR high): integration capacitors -----------------------
* They stay off in the 10-bit setting: integrating longer there let the kick
* of LCLK onto TOP and TOPD, which the plates take up unequally in the core,
* move the decision (1.3 LSB at ff, code 512).
XMNI   nrb  NR   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42    ; NR complement
XMPI   nrb  NR   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26   ps=2.26
XMG1N  m1   NR   d1   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58    ; passes d's whole swing
XMG1P  m1   nrb  d1   VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMG2N  m2   NR   d2   VSS  sky130_fd_pr__nfet_01v8  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58   ps=2.58
XMG2P  m2   nrb  d2   VDD  sky130_fd_pr__pfet_01v8  w=2     l=0.15  ad=0.58    as=0.58    pd=4.58   ps=4.58
XMH1   m1   nrb  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42    ; held at VSS while idle
XMH2   m2   nrb  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42   ps=1.42
XMK1   VSS  m1   VSS  VSS  sky130_fd_pr__nfet_01v8  w=32    l=1     ad=9.28    as=9.28    pd=64.58  ps=64.58   ; 0.27 pF: integrates 2 ns at ss, 125 C, 12 times as long
XMK2   VSS  m2   VSS  VSS  sky130_fd_pr__nfet_01v8  w=32    l=1     ad=9.28    as=9.28    pd=64.58  ps=64.58

* ---- equal buffers ahead of the SR latch -----------------------------------
* A NAND input loads o1 or o2 by an amount that depends on the held state,
* which gave the latch a memory of its last decision, so each side drives two
* equal inverters instead.
XMS1N  o1b  o1   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS1P  o1b  o1   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMS2N  o2b  o2   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS2P  o2b  o2   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMS3N  sb   o1b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS3P  sb   o1b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMS4N  rb   o2b  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMS4P  rb   o2b  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ---- SR latch, two NAND2 ---------------------------------------------------
XMA1P  qi   sb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26   ; near-symmetric, small input load
XMA2P  qi   qbi  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMA1N  qi   sb   na   VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMA2N  na   qbi  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMB1P  qbi  rb   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMB2P  qbi  qi   VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMB1N  qbi  rb   nb   VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26
XMB2N  nb   qi   VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ---- outputs ---------------------------------------------------------------
XMQN   Q   qbi  VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; 10 fF of wire and a bridge
XMQP   Q   qbi  VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
XMQBN  QB  qi   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
XMQBP  QB  qi   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
.ends latch
