* ============================================================================
* hd_cells.spice   port lists of two kit cells, no devices
* ============================================================================
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
.ends
