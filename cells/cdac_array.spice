* ============================================================================
* cdac_array.spice   the DAC's 32 MIM units, one line each
* ============================================================================
* VREFN joins nothing here: the kit's MIM model has no third terminal. In
* the layout VREFN carries the shield and the dummy ring, whose shorted units
* LVS drops.
.subckt cdac_array B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15
+ B16 B17 B18 B19 B20 B21 B22 B23 B24 B25 B26 B27 B28 B29 B30 B31 TOP VREFN

* ---- units, top plate first ------------------------------------------------
* 34.4 fF each at tt, 40.2 at ss, 29.3 at ff (signoff sim
* signoff/cdac_array.toml array_ac --corner C --schematic). No unit shares a
* line with another, so each draws its own mismatch.
XC0   TOP  B0   sky130_fd_pr__cap_mim_m3_1  w=4  l=4   ; 4 x 4 um: kit sigma 0.12 %
XC1   TOP  B1   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC2   TOP  B2   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC3   TOP  B3   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC4   TOP  B4   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC5   TOP  B5   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC6   TOP  B6   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC7   TOP  B7   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC8   TOP  B8   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC9   TOP  B9   sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC10  TOP  B10  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC11  TOP  B11  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC12  TOP  B12  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC13  TOP  B13  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC14  TOP  B14  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC15  TOP  B15  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC16  TOP  B16  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC17  TOP  B17  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC18  TOP  B18  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC19  TOP  B19  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC20  TOP  B20  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC21  TOP  B21  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC22  TOP  B22  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC23  TOP  B23  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC24  TOP  B24  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC25  TOP  B25  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC26  TOP  B26  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC27  TOP  B27  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC28  TOP  B28  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC29  TOP  B29  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC30  TOP  B30  sky130_fd_pr__cap_mim_m3_1  w=4  l=4
XC31  TOP  B31  sky130_fd_pr__cap_mim_m3_1  w=4  l=4

.ends cdac_array
