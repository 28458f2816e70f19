* kp_clkdrv: two-phase clock driver for the x3 pump, all on RAIL.
* Ports: RAIL VSS CK P1 P1B P2 P2B (as in the architecture; no port added).
* CK is the gated pump clock, 0/VDD, from a kit standard cell; the first inverter, on RAIL, takes
* it down to the rail's swing (its PMOS gate above RAIL only turns it off harder).
* P1 and P2 are in phase with CK, P1B and P2B in antiphase; each of the four outputs has its own
* final inverter, so each flying cap has one driver. The true and complement paths have equal
* depth: the true path takes one inverter (XI2), the complement one always-on transmission gate
* (XT2) with about the same delay, and weak cross-coupled inverters (XK*) hold each pair
* complementary so that the two caps of a stage cross near RAIL/2 with no interval where both
* are low or both high. Break-before-make is not used.
* Devices: 1.8 V lvt (lowest V_T; at slow_cold RAIL is about 1.1-1.3 V). nfet L=0.15, pfet L=0.35
* (kit minimum for pfet_01v8_lvt). PMOS widths 3-4x NMOS for equal edges.
.subckt kp_clkdrv RAIL VSS CK P1 P1B P2 P2B
* input inverter, CK (0/VDD) -> A = not CK on the rail's swing; minimum-ish, CK's cell sees ~5 fF
XI1N a CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P a CK RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* true path: T = not A = CK
XI2N t a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P t a RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* complement path: C = A through an always-on transmission gate, delay matched to XI2
XT2N c RAIL a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P c VSS a RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak cross-coupled pair between T and C: aligns their crossings (1/3 of the path's drive)
XK1N t c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1P t c RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2N c t VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2P c t RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* predrivers (x4 taper): TB = not T drives the P1 and P2 finals, CB = not C the P1B and P2B finals
XD1N tb t VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD1P tb t RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XD2N cb c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XD2P cb c RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58
XK3N tb cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3P tb cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XK4N cb tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4P cb tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* finals: each drives one ~20 pF flying cap (through the pump, whose switch sets the charge
* current) and its bottom-plate parasitic; R_on about 40 ohm at slow_cold, RAIL = 1.25 V, small
* against the pump switches in the same path
XF1N P1 tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XF1P P1 tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XF2N P2 tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XF2P P2 tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XF3N P1B cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XF3P P1B cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
XF4N P2B cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XF4P P2B cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=30 l=0.35 ad=8.7 as=8.7 pd=60.58 ps=60.58
* estimated wire loads
Cwa a VSS 2f
Cwt t VSS 2f
Cwc c VSS 2f
Cwtb tb VSS 10f
Cwcb cb VSS 10f
.ends kp_clkdrv
