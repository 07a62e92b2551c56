* preamp: resistively loaded differential pair ahead of the StrongARM latch
* (the architecture, section Blocks). Open loop, no feedback, so no stability row.
* Sign: OUTP - OUTN has the sign of INP - INN (OUTP is the drain of the INN device).
* Tail 38 uA and gain 10.0 at tt (unit .op run); output time constant with the
* latch as load about 0.6 ns (0.66 ns at ss, 1.7 V, -40 C).
.subckt preamp INP INN VBN OUTP OUTN VDD VSS
* Input pair, nfet_01v8_lvt: four fingers of w = 7.5, l = 0.5 a side (W*L = 15 um2
* a side, so pair sigma(Vos) = sqrt(2)*5.46 mV/sqrt(15) = 2.0 mV). W/L = 60 puts
* 20 uA in moderate inversion (gm/Id about 21 /V at tt). LVT: at ss, 1.7 V,
* -40 C, Vgs is 0.62 V at a 0.9 V input, which leaves the tail node at 0.28 V;
* with INP at 0.9 V and INN swept over 0.3 to 1.5 V the output keeps its sign
* (unit DC sweeps at tt, ss and ff).
XM1A OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1B OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1C OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM1D OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2A OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2B OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2C OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
XM2D OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=0.5 ad=2.175 as=2.175 pd=15.58 ps=15.58
* Loads, res_high_po: two segments of w = 0.69, l = 28.5 um a side (about 28 kOhm):
* gm*RL about 10; 19 uA drops 0.53 V (tt), so the outputs (the latch inputs)
* sit near VDD - 0.5 V. w = 0.69 keeps the body's parasitic capacitance small;
* body and heads give about 0.35 % sigma a side (the kit's constants), about
* 0.25 mV input-referred for the pair at gm/Id = 21 /V.
XRL1A VDD rl1 VSS sky130_fd_pr__res_high_po w=0.69 l=28.5
XRL1B rl1 OUTP VSS sky130_fd_pr__res_high_po w=0.69 l=28.5
XRL2A VDD rl2 VSS sky130_fd_pr__res_high_po w=0.69 l=28.5
XRL2B rl2 OUTN VSS sky130_fd_pr__res_high_po w=0.69 l=28.5
* Tail: five units equal to the bias cell's diode (w = 4, l = 1), 5 x 8 uA, of
* which 38 uA is left at the tail node's 0.34 V (tt); see the bias cell for why
* this unit stays in saturation at 0.28 V.
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends preamp
