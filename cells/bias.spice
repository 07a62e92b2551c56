* bias: tail reference for the comparator preamp (the architecture, section Blocks).
* A res_high_po string from VREFR (1.2 V, DC reference pin) into a diode-connected
* nfet_01v8_lvt. No self-bias loop, so there is no start-up state to show, and VDD
* does not appear in the cell: supply ripple cannot reach the preamp tail.
* I = (VREFR - Vgs) / R: 8.0 uA at tt (budget 10 uA), 7.6 uA at ss and 8.2 uA
* at ff with nominal resistors (unit .op runs). The preamp tail copies
* VBN with five units of the same size (tail about 40 uA).
.subckt bias VREFR VSS VBN
* R: four equal segments of w = 0.69 (a legal high_po width) and l = 39.5 um,
* about 19.2 kOhm each by the kit's equations, 77 kOhm in all: 8 uA with 0.61 V
* across it.
* Split so that the string folds into a compact block; body to VSS.
XR1 VREFR r1 VSS sky130_fd_pr__res_high_po w=0.69 l=39.5
XR2 r1 r2 VSS sky130_fd_pr__res_high_po w=0.69 l=39.5
XR3 r2 r3 VSS sky130_fd_pr__res_high_po w=0.69 l=39.5
XR4 r3 VBN VSS sky130_fd_pr__res_high_po w=0.69 l=39.5
* Diode: the unit of the preamp's tail mirror (w = 4, l = 1). W/L = 4 keeps the
* overdrive small: a copy of it loses about 3 % of its current going from 0.3 V
* to 0.2 V across it (unit run, tt), so the tail works at the 0.28 V that the
* tail node falls to at ss, 1.7 V, -40 C; l = 1 for mirror accuracy.
* LVT: a low Vgs (0.53 to 0.64 V, ff 125 C to ss -40 C) leaves most of VREFR
* across R, so the current moves less with process and temperature.
XMD VBN VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bias
