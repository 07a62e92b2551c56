* rstring: the 32-segment reference string of the five LSBs.
* Ports: VREFR (top, 1.2 V reference pin for DC loads), VSS (bottom = tap 0,
* and every segment's body), T1..T31 (tap k = k/32 VREFR).
* Segment: res_high_po w=2.85 l=12.1: 1.52 kOhm at tt, 27 C (op run), so
* the string is 48.7 kOhm and draws 24.6 uA from 1.2 V (budget 25 uA).
* Width: the kit's P+ poly resistor takes only the discrete widths
* 0.35, 0.69, 1.41, 2.85 and 5.73 um (the kit's Magic rules, P+ poly.1a),
* so 1.5 um is not legal; 2.85 um is the narrowest legal width at or above
* 1.5 um. Segment sigma 2.06 %/sqrt(2.85*12.1) = 0.35 % (limit 1.5 %).
* All segments the same length; dummy end segments are a layout matter
* and are not drawn yet.
.subckt rstring VREFR VSS T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31
XR0 T1 VSS VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 0: 1.52 kOhm, equal to all others
XR1 T2 T1 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 1: 1.52 kOhm, equal to all others
XR2 T3 T2 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 2: 1.52 kOhm, equal to all others
XR3 T4 T3 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 3: 1.52 kOhm, equal to all others
XR4 T5 T4 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 4: 1.52 kOhm, equal to all others
XR5 T6 T5 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 5: 1.52 kOhm, equal to all others
XR6 T7 T6 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 6: 1.52 kOhm, equal to all others
XR7 T8 T7 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 7: 1.52 kOhm, equal to all others
XR8 T9 T8 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 8: 1.52 kOhm, equal to all others
XR9 T10 T9 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 9: 1.52 kOhm, equal to all others
XR10 T11 T10 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 10: 1.52 kOhm, equal to all others
XR11 T12 T11 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 11: 1.52 kOhm, equal to all others
XR12 T13 T12 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 12: 1.52 kOhm, equal to all others
XR13 T14 T13 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 13: 1.52 kOhm, equal to all others
XR14 T15 T14 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 14: 1.52 kOhm, equal to all others
XR15 T16 T15 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 15: 1.52 kOhm, equal to all others
XR16 T17 T16 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 16: 1.52 kOhm, equal to all others
XR17 T18 T17 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 17: 1.52 kOhm, equal to all others
XR18 T19 T18 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 18: 1.52 kOhm, equal to all others
XR19 T20 T19 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 19: 1.52 kOhm, equal to all others
XR20 T21 T20 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 20: 1.52 kOhm, equal to all others
XR21 T22 T21 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 21: 1.52 kOhm, equal to all others
XR22 T23 T22 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 22: 1.52 kOhm, equal to all others
XR23 T24 T23 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 23: 1.52 kOhm, equal to all others
XR24 T25 T24 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 24: 1.52 kOhm, equal to all others
XR25 T26 T25 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 25: 1.52 kOhm, equal to all others
XR26 T27 T26 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 26: 1.52 kOhm, equal to all others
XR27 T28 T27 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 27: 1.52 kOhm, equal to all others
XR28 T29 T28 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 28: 1.52 kOhm, equal to all others
XR29 T30 T29 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 29: 1.52 kOhm, equal to all others
XR30 T31 T30 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 30: 1.52 kOhm, equal to all others
XR31 VREFR T31 VSS sky130_fd_pr__res_high_po w=2.85 l=12.1   ; segment 31: 1.52 kOhm, equal to all others
.ends rstring
