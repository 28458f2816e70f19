* kp_pass: PD header, pass device, rail capacitor and rail pull-down.
* Ports: VDD VSS PD GATE RAIL
*   PD   high = off: header off, RAIL pulled to VSS (GATE is pulled to VDD by the error amplifier).
*   GATE pass gate, from the error amplifier's output (about 0.3 V .. VDD).
*   RAIL pump rail, about 1.2 V, 0.2-0.5 mA to the clock driver and pump.
* Sizes from the pfet_01v8_lvt and pfet_01v8_hvt gm/ID tables (sizing/tables) and the pass_pd bench.
.subckt kp_pass VDD VSS PD GATE RAIL

* PD header, pfet_01v8_hvt, gate on PD: in run it is a switch at V_SG = VDD; 16 x 10 um at minimum
* L drops 12-16 mV at 0.5 mA (pass_pd bench, vheader_mv: 12 tt, 16 slow_cold), which leaves the
* pass V_SD >= 0.25 V at RAIL = 1.3 V, VDD = 1.62 V. hvt: leaks nA at V_SG = 0.
XMH NS PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* estimated wire load of the header-to-pass node (wide metal, two wide devices)
CNS NS VSS 20f

* pass device, pfet_01v8_lvt, L = 0.5 um: W = 280 um gives ID/W = 1.1 uA/um at 0.3 mA, gm/ID about
* 10 at tt (pass_pd bench: g_mp 3.0 mS tt, 3.6 slow_cold, 2.7 fast_hot). W was doubled from 140 um
* so that at slow_cold 0.5 mA needs V_SG 0.81 V (gate 0.81 V, pass_pd vgate_500ua_v), within
* reach of the amplifier's output floor (about VDD - I_T3 R5); see docs/failures.md. Not a matched
* device: m= units share one mismatch draw.
XMP RAIL GATE NS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58
* estimated wire load of the gate net
CGATE GATE VSS 10f

* C_rail: nfet_01v8 MOS capacitor, gate on RAIL, channel and body on VSS: 42 units of 20 x 10 um
* (8400 um2), about 60 pF once inverted at RAIL 1.0-1.35 V (architecture: C_rail <= 200 pF);
* long L is fine at these frequencies and keeps the unit count low.
XMC VSS RAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 m=42 ad=5.8 as=5.8 pd=40.58 ps=40.58

* RAIL pull-down in PD, nfet_01v8 4/0.15: a few hundred ohm against 60 pF plus the pump's rail
* load, so RAIL falls below 50 mV in well under 1 us; off in run (gate at VSS), it leaks pA.
XMD RAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* estimated wire load of the rail net
CRAIL RAIL VSS 50f
.ends kp_pass
