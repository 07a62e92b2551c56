* ============================================================================
* adc_core.spice   analog core of bankcapsar, leaves wired
* ============================================================================
* Grounds. VSS is the IP's supply return and the substrate, shared with the
* logic and the cores beside it, and it moves against the references' ground
* when they switch. VREFN is the quiet reference ground, taken to the
* references' ground by a pin of its own: the DN units' low level, the
* dummy's plates and the top plates' shields sit on it, so that a move of
* VSS reaches TOP and TOPD alike. It carries only switching charge: the
* string's DC returns by VREFRN (R2). VDDQ is a quiet supply, VDD through
* 10 kOhm onto 5 pF to VREFN: the sampling switches and the top switches
* are driven between VREFN and VDDQ, every pmos gate is pulled down to
* VREFN, and the
* switches' wells are on VREFN, VREF or VDDQ, so that no node that holds the
* sampled charge faces VSS or VDD.
.subckt adc_core VDD VSS VREF VREFR VREFN VREFRN VCM VIN CLK CLKI SMP_TOP SMP
+ UP0 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UP8 UP9 UP10 UP11 UP12 UP13 UP14 UP15 UP16 UP17 UP18 UP19 UP20 UP21 UP22 UP23 UP24 UP25 UP26 UP27 UP28 UP29 UP30 UP31
+ DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DN9 DN10 DN11 DN12 DN13 DN14 DN15 DN16 DN17 DN18 DN19 DN20 DN21 DN22 DN23 DN24 DN25 DN26 DN27 DN28 DN29 DN30 DN31
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 TSEL16 TSEL17 TSEL18 TSEL19 TSEL20 TSEL21 TSEL22 TSEL23 TSEL24 TSEL25 TSEL26 TSEL27 TSEL28 TSEL29 TSEL30 TSEL31
+ LCLK CMP

* ---- clock receiver --------------------------------------------------------
XMCP1  clkb  CLK   VDD  VDD  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58   ps=4.58    ; edge under 100 ps into the second stage
XMCN1  clkb  CLK   VSS  VSS  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58   ps=2.58
XMCP2  CLKI  clkb  VDD  VDD  sky130_fd_pr__pfet_01v8  w=8  l=0.15  ad=2.32  as=2.32  pd=16.58  ps=16.58   ; 150 fF of flip-flop clock pins in 200 ps
XMCN2  CLKI  clkb  VSS  VSS  sky130_fd_pr__nfet_01v8  w=4  l=0.15  ad=1.16  as=1.16  pd=8.58   ps=8.58

* ---- reference string and tap selector -------------------------------------
* tap 0 is the string's foot, VREFRN
Xstring VREFR VREFRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 rstring
Xtapmux VREFN VREFR VREFRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS
+ TSEL0 TSEL1 TSEL2 TSEL3 TSEL4 TSEL5 TSEL6 TSEL7 TSEL8 TSEL9 TSEL10 TSEL11 TSEL12 TSEL13 TSEL14 TSEL15 TSEL16 TSEL17 TSEL18 TSEL19 TSEL20 TSEL21 TSEL22 TSEL23 TSEL24 TSEL25 TSEL26 TSEL27 TSEL28 TSEL29 TSEL30 TSEL31 VREFP VDD tap_mux
CwVREFP  VREFP  VREFN  30f   ; estimated: the VREFP bus along the 32 drivers, over a VREFN shield

* ---- quiet supply and sampling drive ---------------------------------------
* VDDQ carries only gate charge, estimated 0.9 pC when SMP switches: 0.2 V
* on 5 pF, back within 0.2 us. At 97 MHz the filter passes 1/30 of a VDD
* move.
XRQ    VDD    VDDQ   VSS    sky130_fd_pr__res_high_po  w=0.69  l=20   ; 10 kOhm: 50 ns, settled before the first frame
XCQ    VDDQ   VREFN  VDDQ   VDDQ  sky130_fd_pr__pfet_01v8  w=10  l=10  m=6   ; 5 pF of gate to VREFN, 600 um2; pmos, so that its channel faces its n-well on VDDQ, not the substrate
* SMP and SMP_TOP from the logic, redrawn between VREFN and VDDQ; SMPQB is
* the sampling pmos gates' complement, shared by the 32 drivers
XQ1N   smpn   SMP    VREFN  VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XQ1P   smpn   SMP    VDDQ   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XQ2N   SMPQ   smpn   VREFN  VSS   sky130_fd_pr__nfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58   ; 32 sampling nmos gates and the SMPQB stage
XQ2P   SMPQ   smpn   VDDQ   VDD   sky130_fd_pr__pfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58
XQ5N   SMPQB  SMPQ   VREFN  VSS   sky130_fd_pr__nfet_01v8  w=4    l=0.15  ad=1.16   as=1.16   pd=8.58  ps=8.58   ; 32 sampling pmos gates of 2/0.35, 0.2 pF
XQ5P   SMPQB  SMPQ   VDDQ   VDD   sky130_fd_pr__pfet_01v8  w=8    l=0.15  ad=2.32   as=2.32   pd=16.58 ps=16.58
XQ3N   smptn  SMP_TOP  VREFN  VSS   sky130_fd_pr__nfet_01v8  w=0.5  l=0.15  ad=0.145  as=0.145  pd=1.58  ps=1.58
XQ3P   smptn  SMP_TOP  VDDQ   VDD   sky130_fd_pr__pfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58
XQ4N   SMPTQ  smptn    VREFN  VSS   sky130_fd_pr__nfet_01v8  w=1    l=0.15  ad=0.29   as=0.29   pd=2.58  ps=2.58   ; two top switches, 30 fF
XQ4P   SMPTQ  smptn    VDDQ   VDD   sky130_fd_pr__pfet_01v8  w=2    l=0.15  ad=0.58   as=0.58   pd=4.58  ps=4.58

* ---- bottom-plate drivers, one a unit --------------------------------------
Xbp0   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP0   DN0   TAP0   B0   bp_driver
Xbp1   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP1   DN1   TAP1   B1   bp_driver
Xbp2   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP2   DN2   TAP2   B2   bp_driver
Xbp3   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP3   DN3   TAP3   B3   bp_driver
Xbp4   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP4   DN4   TAP4   B4   bp_driver
Xbp5   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP5   DN5   TAP5   B5   bp_driver
Xbp6   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP6   DN6   TAP6   B6   bp_driver
Xbp7   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP7   DN7   TAP7   B7   bp_driver
Xbp8   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP8   DN8   TAP8   B8   bp_driver
Xbp9   VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP9   DN9   TAP9   B9   bp_driver
Xbp10  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP10  DN10  TAP10  B10  bp_driver
Xbp11  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP11  DN11  TAP11  B11  bp_driver
Xbp12  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP12  DN12  TAP12  B12  bp_driver
Xbp13  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP13  DN13  TAP13  B13  bp_driver
Xbp14  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP14  DN14  TAP14  B14  bp_driver
Xbp15  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP15  DN15  TAP15  B15  bp_driver
Xbp16  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP16  DN16  TAP16  B16  bp_driver
Xbp17  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP17  DN17  TAP17  B17  bp_driver
Xbp18  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP18  DN18  TAP18  B18  bp_driver
Xbp19  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP19  DN19  TAP19  B19  bp_driver
Xbp20  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP20  DN20  TAP20  B20  bp_driver
Xbp21  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP21  DN21  TAP21  B21  bp_driver
Xbp22  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP22  DN22  TAP22  B22  bp_driver
Xbp23  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP23  DN23  TAP23  B23  bp_driver
Xbp24  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP24  DN24  TAP24  B24  bp_driver
Xbp25  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP25  DN25  TAP25  B25  bp_driver
Xbp26  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP26  DN26  TAP26  B26  bp_driver
Xbp27  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP27  DN27  TAP27  B27  bp_driver
Xbp28  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP28  DN28  TAP28  B28  bp_driver
Xbp29  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP29  DN29  TAP29  B29  bp_driver
Xbp30  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP30  DN30  TAP30  B30  bp_driver
Xbp31  VDD  VSS  VREF  VREFN  VDDQ  VIN  VREFP  SMPQ  SMPQB  UP31  DN31  TAP31  B31  bp_driver

* estimated leads from the array's edge to each driver, over a VREFN shield
CwB0   B0   VREFN  2f   ; 10 um of metal2 outside the drawn array
CwB1   B1   VREFN  2f
CwB2   B2   VREFN  2f
CwB3   B3   VREFN  2f
CwB4   B4   VREFN  2f
CwB5   B5   VREFN  2f
CwB6   B6   VREFN  2f
CwB7   B7   VREFN  2f
CwB8   B8   VREFN  2f
CwB9   B9   VREFN  2f
CwB10  B10  VREFN  2f
CwB11  B11  VREFN  2f
CwB12  B12  VREFN  2f
CwB13  B13  VREFN  2f
CwB14  B14  VREFN  2f
CwB15  B15  VREFN  2f
CwB16  B16  VREFN  2f
CwB17  B17  VREFN  2f
CwB18  B18  VREFN  2f
CwB19  B19  VREFN  2f
CwB20  B20  VREFN  2f
CwB21  B21  VREFN  2f
CwB22  B22  VREFN  2f
CwB23  B23  VREFN  2f
CwB24  B24  VREFN  2f
CwB25  B25  VREFN  2f
CwB26  B26  VREFN  2f
CwB27  B27  VREFN  2f
CwB28  B28  VREFN  2f
CwB29  B29  VREFN  2f
CwB30  B30  VREFN  2f
CwB31  B31  VREFN  2f

* ---- sampling and dummy arrays ---------------------------------------------
Xarray B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 TOP VREFN cdac_array
Xdummy VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN VREFN TOPD VREFN cdac_array
CwTOP    TOP   VREFN  15f                           ; estimated: from the array to the preamp and top switch, over a VREFN shield
CwTOPD   TOPD  VREFN  15f                           ; estimated: the matching dummy route
Xtopsw   TOP   VCM  SMPTQ  VDDQ  VREFN  top_switch   ; on the quiet supply, nmos in a p-well on VREFN
Xtopswd  TOPD  VCM  SMPTQ  VDDQ  VREFN  top_switch

* ---- comparator ------------------------------------------------------------
Xbias   VREFR  VSS  VBN   bias
Xpre    TOPD   TOP  VBN   VSS   PO    PON   VDD  VSS  VREFN  preamp   ; NR at VSS: the 10-bit setting; the pair's p-well on VREFN
Xlatch  PO     PON  LCLK  VSS   CMP   CMPB  VDD  VSS  latch
.ends adc_core
