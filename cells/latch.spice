* latch: StrongARM latch, equal buffers, NAND SR latch and output inverters
* (the architecture, section Blocks). Evaluates while CLK is high, resets while
* CLK is low; the SR latch holds the decision through the reset. Sign: Q ends
* high when INP > INN at the rising edge of CLK. Q and QB are full-swing CMOS,
* each from its own inverter, for an adc_bridge input and 10 fF of wire.
* Every nfet body is VSS, every pfet body VDD.
.subckt latch INP INN CLK Q QB VDD VSS
* ---- CLK buffer: the dac_bridge that makes LCLK drives one small gate ----
* first inverter small (0.42/0.84 um), so the bridge drives one small gate pair;
* the second, 2.4x wider, drives the tail switch and the four reset pfets.
XMC1N ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMC1P ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMC2N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMC2P ck ckb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- StrongARM ----
* tail switch: w = 2 at minimum length, a low resistance under the two w = 4
* pair devices; with it Q or QB crosses vdd/2 1.0 ns after LCLK at ss, 1.7 V,
* -40 C for a 0.1 LSB input (comparator bench).
XM0 ts ck VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W*L = 4 x 0.3 = 1.2 um2 each, pair sigma(Vth) = sqrt(2)*3.36 mV /
* sqrt(1.2) = 4.3 mV, the main part of the latch's 10 mV budget; l = 0.3 rather
* than 0.15 for that matching at a small cost in speed. Standard Vt: the inputs
* sit near VDD - 0.5 V (the preamp's outputs), so there is overdrive at ss.
XM1 d1 INP ts VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2 d2 INN ts VSS sky130_fd_pr__nfet_01v8 w=4 l=0.3 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled nfets: w = 1, l = 0.25 (sigma 6.7 mV each, divided by the input
* pair's gain of the integration phase when referred to the input); small so
* that o1 and o2 carry little capacitance.
XM3 o1 o2 d1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 o2 o1 d2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled pfets: w = 1, l = 0.25 (sigma 11.7 mV each), the same reasons;
* they act last, when the difference is already large, so their mismatch
* counts least.
XM5 o1 o2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 o2 o1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset pfets, CLK low: o1, o2 and the pair's drains d1, d2 to VDD, so no
* charge of the last decision is left to the next; w = 0.5 has the whole 62 ns
* low phase to do it and loads the nodes little.
XM7 o1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 o2 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 d1 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 d2 ck VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- buffers between the StrongARM and the SR latch ----
* o1 and o2 each drive one equal inverter (0.42/0.84 um), then a second, so the
* StrongARM sees the same load on both sides whatever the SR latch holds. A NAND
* input on o1 or o2 directly loads it by an amount that depends on the held state
* (the series nfet below is on or off), and that imbalance gave the latch a
* memory of the last decision larger than a 0.1 LSB input (design note 10).
XMS1N o1b o1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS1P o1b o1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS2N o2b o2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS2P o2b o2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3N sb o1b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS3P sb o1b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS4N rb o2b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMS4P rb o2b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- SR latch, two NAND2 (active-low set sb, reset rb) ----
* sb follows o1, which falls when INP > INN: qi = NAND(sb, qbi) goes high.
* nfets 0.84 um (two in series), pfets 0.84 um: a near-symmetric gate of
* modest input capacitance.
XMA1P qi sb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2P qi qbi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA1N qi sb na VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMA2N na qbi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1P qbi rb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2P qbi qi VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1N qbi rb nb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2N nb qi VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* ---- output inverters: Q = not qbi, QB = not qi ----
* nfet 1 um, pfet 2 um, for 10 fF of wire plus the bridge (the comparator
* bench loads each with 10 fF).
XMQN Q qbi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQP Q qbi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQBN QB qi VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQBP QB qi VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends latch
