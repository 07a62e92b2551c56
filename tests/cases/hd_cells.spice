* Port lists in the order of the kit's sky130_fd_sc_hd.spice for these two
* cells, written for tests/test_hd_spice.py; no devices.
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
