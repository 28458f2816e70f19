* kp_ckdet: clock-loss timer and REF watch
* LOST high: CLK held at one level for about 1 us, or REF below about V_T,lvt (and in PD);
* it resets kp_seq, so the analog blocks stay in power-down (design review C1, D5)
.subckt kp_ckdet VDD VSS PD CLK REF LOST

* Every pfet of the logic is L = 0.35 um: at fast_hot a pfet_01v8 0.42/0.15 that is off with
* VDD across it leaks 3.7 nA (0.84/0.15: 37 nA), 0.42/0.35 1.4 pA (an operating point of the
* block in PD); nfet_01v8 0.42/0.15 leaks 13 pA, so the nfets stay at the minimum.
* clock input: ckn = !(CLK | PD), ck = CLK | PD. Small devices (the load on the CLK pin and the
* dynamic current at 20 MHz); the nor's pfets 0.84 wide, two in series
XMN1P nn1 CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN2P ckn PD nn1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMN1N ckn CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMN2N ckn PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1P ck ckn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMI1N ck ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* I_T sources: eight pfet_01v8_lvt 0.42 x 20 um in series a timer (the kit's longest lvt bin is
* 20 um), gates on PD (V_SG = VDD with PD low). The gm/ID tables give I_D/W = 11.0 / 11.2 /
* 10.9 uA/um at L = 4 um, |V_GS| = 1.8 V (tt / slow_cold / fast_hot; 9.0 / 8.8 / 9.0 at 1.62 V):
* flat over the corners at that length. Scaled to L = 160 um and W = 0.42 um: I_T ~ 0.12 uA with
* the capacitor at 0, falling as it charges (the stack is in its linear region); at this length
* V_T counts more than the table's L = 4 um shows, and ckdet prints the timeout 2.6 times longer
* at slow_cold than at fast_hot. One timer charges while the other is held, so the two draw
* ~2 I_T with the clock running (the budget is 1 uA with the clock's own switching). At V_SG = 0
* the stack leaks pA (tables: 0.14 nA/um at L = 4 um, fast_hot).
XMAS1 na1 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS2 na2 PD na1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS3 na3 PD na2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS4 na4 PD na3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS5 na5 PD na4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS6 na6 PD na5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS7 na7 PD na6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMAS8 ta PD na7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS1 nb1 PD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS2 nb2 PD nb1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS3 nb3 PD nb2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS4 nb4 PD nb3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS5 nb5 PD nb4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS6 nb6 PD nb5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS7 nb7 PD nb6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBS8 tb PD nb7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42

* C_A, C_B: cap_mim_m3_1 9 x 9 um each (about 2 fF/um^2 plus edge, ~0.17 pF), set for a timeout
* of about 0.9 us at tt so that slow_cold and fast_hot sit inside 0.4-2 us with margin at both ends
* (ckdet: 0.92 / 1.66 / 0.59 us)
XCA ta VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCB tb VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9

* discharge switches: C_A while ck is high (CLK high, or PD), C_B while ckn is high (CLK low),
* and C_B by PD. Minimum nfets: 0.42/0.15 has R_on of a few kohm, so the capacitor empties in
* about a ns, well inside a 25 ns clock phase (ckdet: LOST falls 1.2-3 ns after the clock's edge)
XMDA ta ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDB tb ckn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMPB tb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* read-out: an inverter on each capacitor (its threshold is the timer's V_trip), LOST = either
* expired = nand of the two, then two inverters for a clean edge and the drive of a gate input
XMRAP xa ta VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRAN xa ta VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRBP xb tb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRBN xb tb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAP lo xa VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGBP lo xb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGRP lo rlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGCP lo crok VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMGAN lo xa ng VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN ng xb ng2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGRN ng2 rlb ng3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGCN ng3 crok VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO1P lon lo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO1N lon lo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2P LOST lon VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO2N LOST lon VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* REF watch: rl high while REF is under the trip (and in PD); LOST = nand(xa, xb, rlb, crok):
* LOST is high in PD and until REF is seen (after a late REF, C_R's delay more)
* PDB
XMWBP pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWBN pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rl to VDD in PD: the watch starts from "REF low", no race with the synchroniser
XMWP rl pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
* pull-up in run: a PD switch, then eight lvt 0.42/20 in series as a timer's, ~0.1 uA; their
* gates on VSS, so that in PD their inner nodes sit at VDD with rl (no charge shared at PD's fall)
XMWSW nw0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS1 nw1 VSS nw0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS2 nw2 VSS nw1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS3 nw3 VSS nw2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS4 nw4 VSS nw3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS5 nw5 VSS nw4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS6 nw6 VSS nw5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS7 nw7 VSS nw6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWS8 rl VSS nw7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* detector: lvt 0.42/4, the amplifier pair's device type, trips where it sinks the pull-up:
* its V_GS there tracks the pair's common-mode floor (highest at slow_cold); REF at 0.9 V
* sinks ~10x the pull-up. Cut in PD by XMWC
XMWD rl REF nwd VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWC nwd pdb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* late-REF timer C_R (6 x 6 MIM): precharged high in PD; discharged while rl is high (REF low)
* for more than ~50 ns, then recharged by its own stack once REF is seen: 0.49 / 0.71 / 1.19 us
* at fast_hot / tt / slow_cold (ckdet ckdet_ref_late_us), so that a REF rising over 1 us is at
* its value before the presets release. REF valid at PD's fall: rl high ~12 ns only, C_R holds
XMRP cr pdb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRSW nr0 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS1 nr1 VSS nr0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS2 nr2 VSS nr1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS3 nr3 VSS nr2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS4 nr4 VSS nr3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS5 nr5 VSS nr4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS6 nr6 VSS nr5 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS7 nr7 VSS nr6 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRS8 cr VSS nr7 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCR cr VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* discharge: a few uA (lvt 0.42/20: the regular bin fails at ss), cut in PD; its gate on rl2,
* a buffer of rl, so that rl carries small gates only
XMRD cr rl2 nrd VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRC nrd pdb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* rlb = not rl, rl2 = rl; crn = not cr, crok = cr
XMWIP rlb rl VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMWIN rlb rl VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW2P rl2 rlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMW2N rl2 rlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRIP crn cr VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMRIN crn cr VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2P crok crn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMR2N crok crn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* wire loads (estimate)
CTA ta VSS 2f
CTB tb VSS 2f
CLOST LOST VSS 2f
CRL rl VSS 2f
CCR crn VSS 1f
CNRD nrd VSS 0.5f
.ends kp_ckdet
