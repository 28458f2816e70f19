* kp_clkdrv: two-phase clock driver
* Ports: RAIL VSS CK P1 P1B P2 P2B, all on RAIL. CK, the gated pump clock (0/VDD), gives P1 and P2
* in phase and P1B and P2B in antiphase, each from its own final inverter into one flying cap.
* True and complement paths have equal depth and are held complementary, so the two caps of a
* stage cross near RAIL/2, never both low or both high; no break-before-make.
.subckt kp_clkdrv RAIL VSS CK P1 P1B P2 P2B
* devices: lvt (lowest V_T; RAIL ~1.1-1.3 V at slow_cold); nfet L 0.15, pfet L 0.35 (the lvt
* pfet's minimum). PMOS 3x NMOS: tables at L 0.5, |V_GS| 1.2 V, slow_cold, ID/W 1.1e-4 A/um nfet,
* 2.6e-5 A/um pfet (gm/ID 2.6, 3.5: switches). In PD RAIL is at ground, so the lvt PMOS
* (6.9 nA/um at V_GS = 0, fast_hot) leak nothing.

* input inverter: CK to A = not CK on RAIL's swing (CK above RAIL only turns the PMOS off
* harder); CK's cell sees ~5 fF
XI1N a CK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1P a CK RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* true path: T = CK
XI2N t a VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2P t a RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* complement path: C = A through an always-on gate, delay matched to XI2
XT2N c RAIL a VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT2P c VSS a RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* weak cross-coupled pair on T and C: aligns their crossings (1/3 of the path's drive)
XK1N t c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK1P t c RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK2N c t VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XK2P c t RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* predrivers, x5 taper to two finals: TB = not T to P1, P2; CB = not C to P1B, P2B
XD1N tb t VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD1P tb t RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XD2N cb c VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XD2P cb c RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
XK3N tb cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK3P tb cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XK4N cb tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XK4P cb tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
* finals: each drives a ~20 pF flying cap, its bottom plate and the switch gates on its top
* node. Width from pump_reverse at fast_hot, where the edge time sets the switches' reverse
* charge: 20/60 um, 0.41 ns edges, 3.6 %; table slow_cold, 1.2 V: 2.2 mA nfet, 1.6 mA pfet
XF1N P1 tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF1P P1 tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XF2N P2 tb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF2P P2 tb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XF3N P1B cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF3P P1B cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
XF4N P2B cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
XF4P P2B cb RAIL RAIL sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=17.4 as=17.4 pd=120.58 ps=120.58
* wire loads (estimate)
Cwa a VSS 2f
Cwt t VSS 2f
Cwc c VSS 2f
Cwtb tb VSS 10f
Cwcb cb VSS 10f
.ends kp_clkdrv
