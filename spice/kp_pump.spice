* kp_pump: x3 charge pump
.subckt kp_pump RAIL VSS PD P1 P1B P2 P2B VOUT
* switches: L = 0.5 um (lowest V_T), no gate boost; NMOS body at the stage input (isolated
* p-well), PMOS n-well at its output, so no switch sees body effect while it conducts. Each
* carries 53 uA x 50 ns = 2.65 pC in its 25 ns half period, 106 uA mean, with about RAIL of drive.
* Widths trade R_out at slow_cold against reverse charge at fast_hot: at 60/10 um pump_rout at
* slow_cold reaches 3.30 V at 53 uA with RAIL under 1.3 V (1.240 V), and pump_reverse gives
* under 4 % at fast_hot. Weak-inversion PMOS make dVOUT/dRAIL near 3.30 V above 3 (pump_rout
* dvout_drail): more plant gain at slow_cold than an ideal x3 pump.

* stage 1: RAIL -> MID
* NMOS 10 um: 180 uA saturated at slow_cold, V_GS 1.2 V (1.7x the 106 uA mean); table
* nfet_g5v0d10v5 slow_cold, L 0.5: gm/ID 5.9, 1.8e-5 A/um (fast_hot 3.3e-5 A/um)
XMN1A A1 B1 RAIL RAIL sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1B B1 A1 RAIL RAIL sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS 60 um: 90 uA at slow_cold, |V_GS| 1.24 V (table: 1.5e-6 A/um, |V_T| 1.12 V, gm/ID 12.3,
* weak inversion; sets the slow_cold rail), 500 uA at fast_hot, 1.2 V (sets the reverse charge)
XMP1A A1 B1 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP1B B1 A1 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* flying caps: 4 x 5.03 pF (50 um square) a side = 20.1 pF; top plate on the switch side
XC1A1 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1A2 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1A3 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1A4 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B1 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B2 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B3 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B4 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* stage 2: MID -> VOUT, sized as stage 1 (the same 53 uA passes both)
XMN2A A2 B2 MID MID sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2B B2 A2 MID MID sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMP2A A2 B2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP2B B2 A2 VOUT VOUT sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XC2A1 A2 P2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2A2 A2 P2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2A3 A2 P2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2A4 A2 P2 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2B1 B2 P2B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2B2 B2 P2B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2B3 B2 P2B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC2B4 B2 P2B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* bottom-plate parasitics, ~2 % of each 20 pF cap (estimate)
Cbp1a P1 VSS 0.4p
Cbp1b P1B VSS 0.4p
Cbp2a P2 VSS 0.4p
Cbp2b P2B VSS 0.4p
* wire loads on the cap top nodes (estimate)
Cwa1 A1 VSS 20f
Cwb1 B1 VSS 20f
Cwa2 A2 VSS 20f
Cwb2 B2 VSS 20f
* MID reservoir: 2 x 5.03 pF = 10 pF, holds MID while stage 2 draws from it
XCM1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCM2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* on-chip VOUT cap: 6 x 5.03 pF = 30.2 pF (with the 100 pF load, ripple ~ I/(2 f C))
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* standing bleed VOUT -> VSS: 3 res_high_po units 0.69 x 194 um (~92 kohm each at tt, 275 kohm), ~12
* uA at 3.3 V, so that the loop can pull VOUT down and the pump works near its operating point at no
* load. (a) After a 50 -> 0 uA load release, once the pump stops, VOUT falls at up to (12 + 3
* uA)/130 pF ~ 115 mV/us (the divider's 3 uA alone: 22 mV/us). (b) The pump at slow_cold must give
* 53 uA plus the bleed with RAIL <= 1.3 V (pump_rout rail_for_3v3_v, the bleed inside). (c) Supply:
* ~3x the bleed from the rail, ~40 uA at tt against the 1.0 mA limit (0.29 mA before; 0.326 mA in
* the whole-circuit run below, which leaves kp_seq out). In PD VOUT is at ground: no cost.
* pump_rout: 11.0 / 12.0 / 13.4 uA at 3.30 V, rail_for_3v3_v 1.258 / 1.210 / 1.203 V at slow_cold /
* tt / fast_hot (1.240 / 1.193 / 1.185 V without it). The bleed pulls VOUT down only as far as the
* loop lets the pump stop: in a whole-circuit run outside the benches (tt, core schematic, kp_seq
* replaced by sources) a 50 -> 0 uA step still peaked +5.8% and came back at ~30 mV/us, the pace of
* the amplifier's integrator, not of the bleed; the over-voltage comparator bounds that peak. No
* load, first wake-up: overshoot 3.1% at tt, 4.6% at fast_hot (the design review's runs before the
* bleed and the linear soft start, extracted core and kp_seq's cells: 3.61% and 5.72%). pump_reverse with the bleed: 0.64 / 0.37 / 2.17% (1.11 / 0.53 /
* 3.37% without it: more charge delivered a period)
XRBL1 VOUT nbl1 VSS sky130_fd_pr__res_high_po w=0.69 l=194
XRBL2 nbl1 nbl2 VSS sky130_fd_pr__res_high_po w=0.69 l=194
XRBL3 nbl2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=194
* VOUT pull-down in PD, L = 1 um for leakage: fast_hot, V_GS 0, 1.2 V: 5.8 pA/um (0.12 nA
* for 20 um); on at slow_cold, V_GS 1.62 V: 3.5e-5 A/um, 0.7 mA, 130 pF from 3.3 V to 0.1 V in
* ~0.7 us (aim ~1 us). pump_reverse prints pd_pull_us and xmpd_leak_na
XMPD VOUT PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MID pull-down in PD, as XMPD: every wake-up starts from MID at 0 V (design review D4). MID's
* 10 pF and, through stage 1's PMOS drain junctions, the 40 pF of flying caps, from ~2.4 V; 10/1
* um, half XMPD's leakage. pump_reverse mid_pull_us, xmpm_leak_na
XMPM MID PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends kp_pump
