* tap_mux: one-hot selector of the string tap onto VREFP (VREF', the
* reference of unit M). Ports: T1..T31 (string taps), VSS (tap 0 and
* ground), S0..S31 (one-hot selects, active high, 0/VDD from dac_bridge),
* VREFP (output to the TAP switches of the 32 bottom-plate drivers), VDD.
* Each tap: one LVT transmission gate (R5: a tap passes up to 1.16 V, where
* a standard-Vt gate has no overdrive at ss, 1.7 V, -40 C) and a local
* inverter from VDD for its pmos gate.
* Sizes, all taps alike so that every tap sees the same VREFP loading:
*   nmos nfet_01v8_lvt w=1 l=0.15: carries the low taps (0 to 0.7 V, where
*     the pmos is off); about 0.7 to 3 kOhm there at ss, 1.7 V, -40 C.
*   pmos pfet_01v8_lvt w=4 l=0.35 (LVT pmos minimum l): carries 0.8 V and
*     up, where the nmos loses its overdrive; the gate's worst resistance
*     is near 0.9 V (the switch resistance bench, ss).
*   inverter nfet 0.42/0.15, pfet 1/0.15 (standard Vt, rail to rail): near
*     minimum; the wider pull-up for the 4 um pmos gate.
* Off: nmos gate at 0 V, pmos gate at VDD; leakage only moves VREFP, which
* the selected tap holds through at most 6.6 kOhm (switch resistance
* bench, ss: worst near 0.9 V).
.subckt tap_mux T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS S0 S1 S2 S3 S4 S5 S6 S7 S8 S9 S10 S11 S12 S13 S14 S15 S16 S17 S18 S19 S20 S21 S22 S23 S24 S25 S26 S27 S28 S29 S30 S31 VREFP VDD
* tap 0
XN0 VSS S0 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP0 VSS SB0 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN0 SB0 S0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP0 SB0 S0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 1
XN1 T1 S1 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP1 T1 SB1 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN1 SB1 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP1 SB1 S1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 2
XN2 T2 S2 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP2 T2 SB2 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN2 SB2 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP2 SB2 S2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 3
XN3 T3 S3 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP3 T3 SB3 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN3 SB3 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP3 SB3 S3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 4
XN4 T4 S4 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP4 T4 SB4 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN4 SB4 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP4 SB4 S4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 5
XN5 T5 S5 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP5 T5 SB5 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN5 SB5 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP5 SB5 S5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 6
XN6 T6 S6 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP6 T6 SB6 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN6 SB6 S6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP6 SB6 S6 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 7
XN7 T7 S7 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP7 T7 SB7 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN7 SB7 S7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP7 SB7 S7 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 8
XN8 T8 S8 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP8 T8 SB8 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN8 SB8 S8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP8 SB8 S8 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 9
XN9 T9 S9 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP9 T9 SB9 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN9 SB9 S9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP9 SB9 S9 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 10
XN10 T10 S10 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP10 T10 SB10 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN10 SB10 S10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP10 SB10 S10 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 11
XN11 T11 S11 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP11 T11 SB11 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN11 SB11 S11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP11 SB11 S11 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 12
XN12 T12 S12 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP12 T12 SB12 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN12 SB12 S12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP12 SB12 S12 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 13
XN13 T13 S13 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP13 T13 SB13 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN13 SB13 S13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP13 SB13 S13 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 14
XN14 T14 S14 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP14 T14 SB14 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN14 SB14 S14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP14 SB14 S14 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 15
XN15 T15 S15 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP15 T15 SB15 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN15 SB15 S15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP15 SB15 S15 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 16
XN16 T16 S16 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP16 T16 SB16 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN16 SB16 S16 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP16 SB16 S16 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 17
XN17 T17 S17 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP17 T17 SB17 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN17 SB17 S17 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP17 SB17 S17 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 18
XN18 T18 S18 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP18 T18 SB18 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN18 SB18 S18 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP18 SB18 S18 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 19
XN19 T19 S19 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP19 T19 SB19 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN19 SB19 S19 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP19 SB19 S19 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 20
XN20 T20 S20 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP20 T20 SB20 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN20 SB20 S20 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP20 SB20 S20 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 21
XN21 T21 S21 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP21 T21 SB21 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN21 SB21 S21 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP21 SB21 S21 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 22
XN22 T22 S22 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP22 T22 SB22 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN22 SB22 S22 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP22 SB22 S22 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 23
XN23 T23 S23 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP23 T23 SB23 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN23 SB23 S23 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP23 SB23 S23 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 24
XN24 T24 S24 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP24 T24 SB24 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN24 SB24 S24 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP24 SB24 S24 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 25
XN25 T25 S25 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP25 T25 SB25 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN25 SB25 S25 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP25 SB25 S25 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 26
XN26 T26 S26 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP26 T26 SB26 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN26 SB26 S26 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP26 SB26 S26 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 27
XN27 T27 S27 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP27 T27 SB27 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN27 SB27 S27 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP27 SB27 S27 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 28
XN28 T28 S28 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP28 T28 SB28 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN28 SB28 S28 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP28 SB28 S28 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 29
XN29 T29 S29 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP29 T29 SB29 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN29 SB29 S29 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP29 SB29 S29 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 30
XN30 T30 S30 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP30 T30 SB30 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN30 SB30 S30 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP30 SB30 S30 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
* tap 31
XN31 T31 S31 VREFP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; TG nmos: low taps
XP31 T31 SB31 VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; TG pmos: upper taps, l at LVT minimum
XIN31 SB31 S31 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; select inverter, minimum
XIP31 SB31 S31 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; select inverter pull-up, turns the 4 um gate
.ends tap_mux
