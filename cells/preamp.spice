* ============================================================================
* preamp.spice   resistively loaded preamplifier with a quiet setting
* ============================================================================
.subckt preamp INP INN VBN NR OUTP OUTN VDD VSS PW
* PW is the input pair's isolated p-well. The converter ties it to VREFN:
* on the substrate, the pair's gate-to-body capacitance and source junctions
* carried a VSS bounce onto TOP and TOPD while they sample (ground-bounce
* design note).

* ---- input pair, four fingers a side ---------------------------------------
XM1A  OUTN  INP  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58   ; 24 um2 a side: pair sigma 1.6 mV
XM1B  OUTN  INP  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM1C  OUTN  INP  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM1D  OUTN  INP  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM2A  OUTP  INN  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58   ; l, not w: w sets the Miller load on TOP
XM2B  OUTP  INN  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM2C  OUTP  INN  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58
XM2D  OUTP  INN  TAIL  PW   sky130_fd_pr__nfet_01v8_lvt  w=7.5  l=0.8  ad=2.175  as=2.175  pd=15.58  ps=15.58

* ---- loads -----------------------------------------------------------------
XRL1A  VDD  rl1   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20   ; 20 kOhm a side: gain 9.5 to 12 (ff to ss), outputs near VDD - 0.6 V
XRL1B  rl1  OUTP  VSS  sky130_fd_pr__res_high_po  w=0.69  l=20
XRL2A  VDD  rl2   VSS  sky130_fd_pr__res_high_po  w=0.69  l=20
XRL2B  rl2  OUTN  VSS  sky130_fd_pr__res_high_po  w=0.69  l=20

* ---- output clamp ----------------------------------------------------------
* Without it a large trial drives the conducting input device into triode:
* its gate-drain capacitance then ties its input plate to an output that
* follows VDD, and a VSS bounce moved the first decision by 1.67 LSB for
* 1.12 V in at 1.37 MHz (ground-bounce design note). Each pmos sits in its
* own n-well on its source, so it conducts past its own Vt, with no body
* effect; near balance, where decisions are close, both are off.
XCL1  OUTN  OUTN  OUTP  OUTP  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58   ; OUTP above OUTN by |Vt|
XCL2  OUTP  OUTP  OUTN  OUTN  sky130_fd_pr__pfet_01v8_lvt  w=4  l=0.35  ad=1.16  as=1.16  pd=8.58  ps=8.58   ; OUTN above OUTP

* ---- tail, five bias units -------------------------------------------------
XMT1  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58   ; 5 x 14 uA: the noise needs gm at the 10-bit speed
XMT2  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT3  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT4  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT5  TAIL  VBN  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58

* ---- quiet setting (NR high): NR complement --------------------------------
XMNI  nrb  NR  VSS  VSS  sky130_fd_pr__nfet_01v8  w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XMPI  nrb  NR  VDD  VDD  sky130_fd_pr__pfet_01v8  w=0.84  l=0.15  ad=0.2436  as=0.2436  pd=2.26  ps=2.26

* ---- quiet setting: twice the tail current ---------------------------------
XMT6   TAIL  vbq  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT7   TAIL  vbq  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT8   TAIL  vbq  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT9   TAIL  vbq  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMT10  TAIL  vbq  VSS  VSS  sky130_fd_pr__nfet_01v8_lvt  w=7  l=1  ad=2.03  as=2.03  pd=14.58  ps=14.58
XMB1   vbq   NR   VBN  VSS  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; gates to VBN
XMB2   vbq   nrb  VSS  VSS  sky130_fd_pr__nfet_01v8      w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58   ; or held off

* ---- quiet setting: half the load, the same output level -------------------
XMS1  rl1  nrb  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58   ; shorts the upper 10 kOhm; at VDD, no signal on it
XMS2  rl2  nrb  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58

* ---- quiet setting: band limit, 0.41 pF between the outputs ----------------
* The switches pass the whole output swing, so the capacitor never hangs
* from one side. Off, both plates are held at VSS: floating, they took
* leakage charge that depended on the last decisions (a memory at ff, 125 C).
XMQP   qp  nrb  OUTP  VDD  sky130_fd_pr__pfet_01v8_lvt  w=48  l=0.35  ad=13.92  as=13.92  pd=96.58  ps=96.58   ; LVT: 0.3 kOhm at 1.0 V, ss, -40 C (8 kOhm standard); its noise past the band stays small
XMQN   qn  nrb  OUTN  VDD  sky130_fd_pr__pfet_01v8_lvt  w=48  l=0.35  ad=13.92  as=13.92  pd=96.58  ps=96.58
XMQP2  qp  NR   OUTP  VSS  sky130_fd_pr__nfet_01v8  w=6   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58   ; the low side of a full-scale swing
XMQN2  qn  NR   OUTN  VSS  sky130_fd_pr__nfet_01v8  w=6   l=0.15  ad=1.74   as=1.74   pd=12.58  ps=12.58
XMKP   qp  nrb  VSS   VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XMKN   qn  nrb  VSS   VSS  sky130_fd_pr__nfet_01v8  w=1   l=0.15  ad=0.29   as=0.29   pd=2.58   ps=2.58
XCQ1   qp  qn   sky130_fd_pr__cap_mim_m3_1  w=10  l=10  ; crossed plates, equal on both sides; 13 MHz, 116 ns recovery at ss
XCQ2   qn  qp   sky130_fd_pr__cap_mim_m3_1  w=10  l=10
.ends preamp
