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
* (kit minimum for pfet_01v8_lvt). PMOS widths 3x NMOS for equal edges: tables at L=0.5 (the
* shortest tabled), |V_GS|=1.2 V, slow_cold: nfet_01v8_lvt ID/W=1.1e-4 A/um, pfet_01v8_lvt
* 2.6e-5 A/um (gm/ID 2.6 and 3.5, strong inversion: these are switches).
* In PD the rail is pulled to ground, so the lvt PMOS (6.9 nA/um at V_GS=0, fast_hot) leak nothing.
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
* predrivers (x5 taper to their two finals): TB = not T drives the P1 and P2 finals, CB = not C
* the P1B and P2B finals
XD1N tb t VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1P tb t RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XD2N cb c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2P cb c RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XK3N tb cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3P tb cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XK4N cb tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4P cb tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* finals: each drives one ~20 pF flying cap (through the pump, whose switch sets the charge
* current), its bottom-plate parasitic and the switch gates on the cap's top node. Width from
* pump_reverse at fast_hot: the cross-coupled switches conduct backwards while the cap nodes
* slew, so the edge time sets the reverse charge; 10/30 um (0.51 ns edges) gave 5.0 %,
* 20/60 um (0.41 ns) 3.6 % with the 60/10 um pump switches. Table slow_cold, 1.2 V:
* 20 um nfet -> 2.2 mA, 60 um pfet -> 1.6 mA.
XF1N P1 tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF1P P1 tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XF2N P2 tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF2P P2 tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XF3N P1B cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF3P P1B cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XF4N P2B cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF4P P2B cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* estimated wire loads
Cwa a VSS 2f
Cwt t VSS 2f
Cwc c VSS 2f
Cwtb tb VSS 10f
Cwcb cb VSS 10f
.ends kp_clkdrv
