* kp_pass: PD header, pass device, rail
.subckt kp_pass VDD VSS PD HOLD GATE RAIL

* header on HOLD, hvt (nA at V_SG = 0), 16 x 10/0.15: 12-16 mV at 0.5 mA (pass_pd vheader_mv),
* pass V_SD >= 0.25 V at RAIL 1.3 V, VDD 1.62 V; gate 0.14-0.18 pF, 2-3.4 ns edges from kp_seq's
* nand2_1 (pass_pd hold_rise_ns); turn-on kicks GATE +2 mV (wake, tt, schematic core)
XMH NS HOLD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=0.15 m=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
* header-to-pass wire (estimate)
CNS NS VSS 20f

* pass device, L = 0.5 um, W = 280 um: 1.1 uA/um at 0.3 mA, gm/ID ~ 10 at tt (pass_pd gmp_ms:
* 3.0 tt, 3.6 slow_cold, 2.7 fast_hot). At slow_cold 0.5 mA needs a gate of 0.81 V (pass_pd
* vgate_500ua_v), within the amplifier's output floor (VDD - I_T3 R5). Not matched: m= units
* share one mismatch draw.
XMP RAIL GATE NS VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 m=28 ad=2.9 as=2.9 pd=20.58 ps=20.58
* gate wire (estimate)
CGATE GATE VSS 10f

* C_rail: nfet_01v8 MOS cap, 42 x 20/10 um (8400 um^2), ~60 pF inverted at RAIL 1.0-1.35 V
* (architecture: C_rail <= 200 pF); long L is fine at these frequencies and keeps the count low
XMC VSS RAIL VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 m=42 ad=5.8 as=5.8 pd=40.58 ps=40.58

* RAIL pull-down on PD (not HOLD), 4/0.15: a few hundred ohm, RAIL below 50 mV in well under
* 1 us; leaks pA in run
XMD RAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* rail wire (estimate)
CRAIL RAIL VSS 50f
.ends kp_pass
