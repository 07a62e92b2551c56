* ============================================================================
* rstring.spice   32-segment reference string of the five LSBs
* ============================================================================
.subckt rstring VREFR VREFRN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31

* ---- segments, tap k = k/32 VREFR ------------------------------------------
* The foot is VREFRN, the string's own return to the references' ground, so
* that the 24.6 uA of DC stays off VREFN, the DN units' and the dummy's low
* level (R2). The resistors lie over an isolated p-well on VREFRN, so that
* their capacitance to the body does not face VSS.
XR0   T1     VREFRN  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1   ; 1.52 kOhm, 24.6 uA for the string; 2.85 um, the narrowest legal width over 1.5 um
XR1   T2     T1   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR2   T3     T2   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR3   T4     T3   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR4   T5     T4   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR5   T6     T5   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR6   T7     T6   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR7   T8     T7   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR8   T9     T8   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR9   T10    T9   VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR10  T11    T10  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR11  T12    T11  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR12  T13    T12  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR13  T14    T13  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR14  T15    T14  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR15  T16    T15  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR16  T17    T16  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR17  T18    T17  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR18  T19    T18  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR19  T20    T19  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR20  T21    T20  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR21  T22    T21  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR22  T23    T22  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR23  T24    T23  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR24  T25    T24  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR25  T26    T25  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR26  T27    T26  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR27  T28    T27  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR28  T29    T28  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR29  T30    T29  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR30  T31    T30  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
XR31  VREFR  T31  VREFRN  sky130_fd_pr__res_high_po  w=2.85  l=12.1
.ends rstring
