* kp_pump: x3 charge pump, two cross-coupled (latched) doubler stages on g5v0d10v5 devices.
* Ports: RAIL VSS PD P1 P1B P2 P2B VOUT (as in the architecture; no port added).
* Stage 1: input RAIL, output MID ~ 2*RAIL; flying caps on A1 (bottom P1) and B1 (bottom P1B).
* Stage 2: input MID, output VOUT ~ 3*RAIL - I*R_out; caps on A2 (bottom P2), B2 (bottom P2B).
* Each NMOS body is at its stage's input (isolated p-well in deep n-well), each PMOS n-well at its
* stage's output, so that no switch sees body effect while it conducts.
* Switches at L = 0.5 um (lowest V_T), no gate boost. Each switch carries a stage's charge,
* 53 uA * 50 ns = 2.65 pC, in its 25 ns half period: 106 uA mean. Gate drive is about RAIL.
*   NMOS, table nfet_g5v0d10v5 slow_cold, L=0.5, V_GS=1.20 V: gm/ID=5.9, ID/W=1.8e-5 A/um
*     (fast_hot: 3.3e-5 A/um)
*   PMOS, table pfet_g5v0d10v5 slow_cold, L=0.5, V_GS=1.24 V: gm/ID=12.3, ID/W=1.5e-6 A/um,
*     |V_T| = 1.12 V: overdrive 0.12 V, in weak inversion (fast_hot, 1.2 V: 8.4e-6 A/um)
* The widths are the trade the benches set between the two ends: wider switches lower R_out at
* slow_cold, but conduct backwards during the cap edges at fast_hot (pump_reverse: 200/20 um
* gave 18 % reverse charge there, 60/10 um gives under 4 %); at 60/10 um pump_rout at slow_cold
* still reaches 3.30 V at 53 uA with RAIL under the 1.3 V budget, so no gate boost was added.
* With weak-inversion PMOS the gain dVOUT/dRAIL near 3.30 V is above 3 (pump_rout prints it as
* dvout_drail): the loop sees more plant gain at slow_cold than an ideal x3 pump gives.
.subckt kp_pump RAIL VSS PD P1 P1B P2 P2B VOUT
* --- stage 1: RAIL -> MID
* NMOS: 10 um gives 180 uA saturated at slow_cold, V_GS = 1.2 V (1.7x the 106 uA mean)
XMN1A A1 B1 RAIL RAIL sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN1B B1 A1 RAIL RAIL sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* PMOS: 60 um gives 90 uA at slow_cold, |V_GS| = 1.24 V (weak inversion; sets the slow_cold rail),
* 500 uA at fast_hot, 1.2 V (sets the reverse charge there)
XMP1A A1 B1 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMP1B B1 A1 MID MID sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
* flying caps: 4 x 5.03 pF (50 x 50 um, 2 fF/um^2) each side = 20.1 pF; top plate on the switch side
XC1A1 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1A2 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1A3 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1A4 A1 P1 sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B1 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B2 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B3 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XC1B4 B1 P1B sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- stage 2: MID -> VOUT (same sizes and table points: the same 53 uA passes both stages)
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
* estimated bottom-plate parasitic of each 20 pF flying cap (met3 plate over substrate, ~2% of C)
Cbp1a P1 VSS 0.4p
Cbp1b P1B VSS 0.4p
Cbp2a P2 VSS 0.4p
Cbp2b P2B VSS 0.4p
* estimated wire loads on the cap top nodes
Cwa1 A1 VSS 20f
Cwb1 B1 VSS 20f
Cwa2 A2 VSS 20f
Cwb2 B2 VSS 20f
* --- reservoir on MID: 2 x 5.03 pF = 10 pF, holds MID while stage 2 draws from it
XCM1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCM2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- on-chip VOUT cap: 6 x 5.03 pF = 30.2 pF (with the 100 pF load, ripple ~ I/(2 f C))
XCO1 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO2 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO3 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO4 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO5 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCO6 VOUT VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* --- VOUT pull-down in PD (gate 0/VDD). L = 1 for leakage: table nfet_g5v0d10v5 fast_hot, L=1,
* V_GS=0: 5.8 pA/um at 1.2 V (0.12 nA for 20 um). On: table slow_cold, L=1, V_GS=1.62 V:
* ID/W=3.5e-5 A/um -> 0.7 mA, 130 pF from 3.3 V to 0.1 V in about 0.7 us (aim: about 1 us).
* pump_reverse runs it after its steady state and prints pd_pull_us and xmpd_leak_na.
XMPD VOUT PD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends kp_pump
