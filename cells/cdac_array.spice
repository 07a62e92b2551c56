* cdac_array: the 32 capacitor units of the DAC, one cap_mim_m3_1 each.
* Non-lumped: no unit is grouped with another, so a code change moves
* bottom plates only and never regroups capacitors (the architecture,
* section Transfer function).
* Ports: B0..B31 (bottom plates, c1), TOP (the common top plate, c0),
* VSS (substrate and shield reference: the kit's MIM model has no third
* terminal, so VSS connects to nothing here; it is kept for the layout's
* shield and so that the extracted netlist keeps the same ports).
* Each unit 4 x 4 um: 34.4 fF at tt (ac run, 1 MHz), Ctot about 1.10 pF;
* kit sigma 0.47 %/sqrt(16 um2) = 0.12 % a unit; kT/C of 1.1 pF is 61 uV.
.subckt cdac_array B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 TOP VSS
XC0 TOP B0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 0: 4x4 um, 34 fF, own line for its own mismatch draw
XC1 TOP B1 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 1: 4x4 um, 34 fF, own line for its own mismatch draw
XC2 TOP B2 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 2: 4x4 um, 34 fF, own line for its own mismatch draw
XC3 TOP B3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 3: 4x4 um, 34 fF, own line for its own mismatch draw
XC4 TOP B4 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 4: 4x4 um, 34 fF, own line for its own mismatch draw
XC5 TOP B5 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 5: 4x4 um, 34 fF, own line for its own mismatch draw
XC6 TOP B6 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 6: 4x4 um, 34 fF, own line for its own mismatch draw
XC7 TOP B7 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 7: 4x4 um, 34 fF, own line for its own mismatch draw
XC8 TOP B8 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 8: 4x4 um, 34 fF, own line for its own mismatch draw
XC9 TOP B9 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 9: 4x4 um, 34 fF, own line for its own mismatch draw
XC10 TOP B10 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 10: 4x4 um, 34 fF, own line for its own mismatch draw
XC11 TOP B11 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 11: 4x4 um, 34 fF, own line for its own mismatch draw
XC12 TOP B12 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 12: 4x4 um, 34 fF, own line for its own mismatch draw
XC13 TOP B13 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 13: 4x4 um, 34 fF, own line for its own mismatch draw
XC14 TOP B14 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 14: 4x4 um, 34 fF, own line for its own mismatch draw
XC15 TOP B15 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 15: 4x4 um, 34 fF, own line for its own mismatch draw
XC16 TOP B16 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 16: 4x4 um, 34 fF, own line for its own mismatch draw
XC17 TOP B17 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 17: 4x4 um, 34 fF, own line for its own mismatch draw
XC18 TOP B18 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 18: 4x4 um, 34 fF, own line for its own mismatch draw
XC19 TOP B19 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 19: 4x4 um, 34 fF, own line for its own mismatch draw
XC20 TOP B20 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 20: 4x4 um, 34 fF, own line for its own mismatch draw
XC21 TOP B21 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 21: 4x4 um, 34 fF, own line for its own mismatch draw
XC22 TOP B22 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 22: 4x4 um, 34 fF, own line for its own mismatch draw
XC23 TOP B23 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 23: 4x4 um, 34 fF, own line for its own mismatch draw
XC24 TOP B24 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 24: 4x4 um, 34 fF, own line for its own mismatch draw
XC25 TOP B25 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 25: 4x4 um, 34 fF, own line for its own mismatch draw
XC26 TOP B26 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 26: 4x4 um, 34 fF, own line for its own mismatch draw
XC27 TOP B27 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 27: 4x4 um, 34 fF, own line for its own mismatch draw
XC28 TOP B28 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 28: 4x4 um, 34 fF, own line for its own mismatch draw
XC29 TOP B29 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 29: 4x4 um, 34 fF, own line for its own mismatch draw
XC30 TOP B30 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 30: 4x4 um, 34 fF, own line for its own mismatch draw
XC31 TOP B31 sky130_fd_pr__cap_mim_m3_1 w=4 l=4   ; unit 31: 4x4 um, 34 fF, own line for its own mismatch draw
.ends cdac_array
