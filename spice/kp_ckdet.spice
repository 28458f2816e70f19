* kp_ckdet: clock-loss timer
* Ports: VDD VSS PD CLK LOST. With PD low, LOST rises when CLK has held one level (low or high)
* for about 1 us, and falls again at the first level change of CLK. LOST is low in PD. It resets
* kp_seq (rst_n = !(PD | LOST)), so a lost clock returns the macro to its power-down state
* (architecture: Next: VOUT bounded in every state).
* Two timers, one a level of CLK: C_A is held discharged while CLK is high, C_B while CLK is low;
* each is charged by its own small current I_T from a long pfet stack whose gates are PD (off in
* PD, so the timers draw nothing there). A clock that runs discharges each capacitor every
* period, so neither gets past I_T * 25 ns / C (about 20 mV); a clock held at one level lets one
* of them ramp through its inverter's threshold in t = C * V_trip / I_T, about 1 us.
* In PD the clock is blocked at the first gate (a NOR with PD), both capacitors are held at VSS
* and no node of the block toggles.
.subckt kp_ckdet VDD VSS PD CLK LOST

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
XMGAN lo xa ng VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMGBN ng xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO1P lon lo VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO1N lon lo VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMO2P LOST lon VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMO2N LOST lon VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads (estimate)
CTA ta VSS 2f
CTB tb VSS 2f
CLOST LOST VSS 2f
.ends kp_ckdet
