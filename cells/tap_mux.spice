* ============================================================================
* tap_mux.spice   one-hot selector of the string tap onto VREFP
* ============================================================================
.subckt tap_mux VREFN VREFR T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 VREFP VDD

* ---- transmission gates, one a tap -----------------------------------------
* The nmos gates sit in an isolated p-well on VREFN, the pmos gates in an
* n-well on VREFR (no tap is above it), and each pmos gate is pulled down to
* VREFN: VREFP's junctions face quiet nets, not VSS or VDD.
* tap 0, the string's foot (VREFRN)
XN0   T0   S0   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58   ; low taps, 0 to 0.7 V
XP0   T0   SB0  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58   ; taps from 0.8 V up; LVT at the minimum l
XIN0  SB0  S0   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42   ; local pmos gate
XIP0  SB0  S0   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58   ; wider pull-up for the 4 um gate

* tap 1
XN1   T1   S1   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP1   T1   SB1  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN1  SB1  S1   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP1  SB1  S1   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 2
XN2   T2   S2   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP2   T2   SB2  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN2  SB2  S2   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP2  SB2  S2   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 3
XN3   T3   S3   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP3   T3   SB3  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN3  SB3  S3   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP3  SB3  S3   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 4
XN4   T4   S4   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP4   T4   SB4  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN4  SB4  S4   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP4  SB4  S4   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 5
XN5   T5   S5   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP5   T5   SB5  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN5  SB5  S5   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP5  SB5  S5   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 6
XN6   T6   S6   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP6   T6   SB6  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN6  SB6  S6   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP6  SB6  S6   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 7
XN7   T7   S7   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP7   T7   SB7  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN7  SB7  S7   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP7  SB7  S7   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 8
XN8   T8   S8   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP8   T8   SB8  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN8  SB8  S8   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP8  SB8  S8   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 9
XN9   T9   S9   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP9   T9   SB9  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN9  SB9  S9   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP9  SB9  S9   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 10
XN10   T10   S10   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP10   T10   SB10  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN10  SB10  S10   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP10  SB10  S10   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 11
XN11   T11   S11   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP11   T11   SB11  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN11  SB11  S11   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP11  SB11  S11   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 12
XN12   T12   S12   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP12   T12   SB12  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN12  SB12  S12   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP12  SB12  S12   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 13
XN13   T13   S13   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP13   T13   SB13  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN13  SB13  S13   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP13  SB13  S13   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 14
XN14   T14   S14   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP14   T14   SB14  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN14  SB14  S14   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP14  SB14  S14   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 15
XN15   T15   S15   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP15   T15   SB15  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN15  SB15  S15   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP15  SB15  S15   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 16
XN16   T16   S16   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP16   T16   SB16  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN16  SB16  S16   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP16  SB16  S16   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 17
XN17   T17   S17   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP17   T17   SB17  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN17  SB17  S17   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP17  SB17  S17   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 18
XN18   T18   S18   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP18   T18   SB18  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN18  SB18  S18   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP18  SB18  S18   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 19
XN19   T19   S19   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP19   T19   SB19  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN19  SB19  S19   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP19  SB19  S19   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 20
XN20   T20   S20   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP20   T20   SB20  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN20  SB20  S20   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP20  SB20  S20   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 21
XN21   T21   S21   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP21   T21   SB21  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN21  SB21  S21   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP21  SB21  S21   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 22
XN22   T22   S22   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP22   T22   SB22  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN22  SB22  S22   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP22  SB22  S22   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 23
XN23   T23   S23   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP23   T23   SB23  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN23  SB23  S23   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP23  SB23  S23   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 24
XN24   T24   S24   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP24   T24   SB24  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN24  SB24  S24   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP24  SB24  S24   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 25
XN25   T25   S25   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP25   T25   SB25  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN25  SB25  S25   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP25  SB25  S25   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 26
XN26   T26   S26   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP26   T26   SB26  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN26  SB26  S26   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP26  SB26  S26   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 27
XN27   T27   S27   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP27   T27   SB27  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN27  SB27  S27   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP27  SB27  S27   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 28
XN28   T28   S28   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP28   T28   SB28  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN28  SB28  S28   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP28  SB28  S28   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 29
XN29   T29   S29   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP29   T29   SB29  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN29  SB29  S29   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP29  SB29  S29   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 30
XN30   T30   S30   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP30   T30   SB30  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN30  SB30  S30   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP30  SB30  S30   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58

* tap 31
XN31   T31   S31   VREFP  VREFN sky130_fd_pr__nfet_01v8_lvt  w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
XP31   T31   SB31  VREFP  VREFR sky130_fd_pr__pfet_01v8_lvt  w=4     l=0.35  ad=1.16    as=1.16    pd=8.58  ps=8.58
XIN31  SB31  S31   VREFN  VSS  sky130_fd_pr__nfet_01v8      w=0.42  l=0.15  ad=0.1218  as=0.1218  pd=1.42  ps=1.42
XIP31  SB31  S31   VDD    VDD  sky130_fd_pr__pfet_01v8      w=1     l=0.15  ad=0.29    as=0.29    pd=2.58  ps=2.58
.ends tap_mux
