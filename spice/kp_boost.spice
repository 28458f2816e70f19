* kp_boost: the integrator preset's boost, for the first ~1 us of each power-down
* Ports: VDD VSS; PD, the internal power-down (PDI); NPRE, kp_core's npre (kp_ea: the preset's
* level, the gate voltage of a ~0.3 uA 1/0.5 replica of the pass device, which nx follows in PD).
* That replica alone settles C_f with tau = C_f n U_T / I of 1-3 us: 1 us after a fast supply
* ramp C_f was 0.5 V short of its preset, 1 us after regulation ~0.1 V (`ramp_short`, `rewake`).
* For ~1 us after PD rises this block adds a copy of 64 of the replica's units at 64 times its
* current, at the same current density, so the same level, with a 64th of its impedance.
* A block of its own beside the core: its 64 units are one instance here (m = 64, one mismatch
* draw, which moves the boost's level a few mV and no more: the weak replica sets the level at
* the end of PD), where drawn in the core they were 64 MOSFETs of the extracted netlist.
.subckt kp_boost VDD VSS PD NPRE

* the replica's copy: 64 x 1/0.5 lvt (its own W: a 4/0.5 unit sits 40-50 mV lower at the same
* current density), from VDD into nbd, its gate on NPRE; XMBSW (on ENB) at its drain, so the
* switch's drop does not move the level
XMREB nbd NPRE VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 m=64 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBSW nbd ENB NPRE VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* its feed: the replica's 4 x 175 um of res_xhigh_po_0p35 over 64, one 10.95 um strip (the kit's
* model has no end term: the level matches the replica's to 0.02 mV in a DC run). Its switch
* XMRSB at the strip's top, so that when it opens the strip discharges to VSS, not from NPRE;
* lvt: ~40 mV of drop at slow_cold, where a regular pfet's cut the current and lifted the
* level 57 mV
XMRSB NPRE ENB nrb VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRREB nrb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=10.95

* the one-shot: nos charges through 175 um of res_xhigh_po (~1 Mohm) onto a 32/8 nfet gate
* (~2 pF) from PD's rise, and is cleared at once by PDB in run; two inverters square its slow
* edge; EN = NOR(PDB, nosd), high for ~0.7-1 us after PD rises (`preset`), also after a supply
* ramp with PD high (PD rises with VDD). A PD shorter than that ends it with the preset's
* switches (PD's fall opens them and clears nos together). No static current in PD or in run.
* Gates at L = 0.5 um: at minimum L each leaked ~37 nA in PD at fast_hot
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XROS PD nos VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XCOS VSS nos VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMOSR nos PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* keeper: once nos passes the first inverter's threshold, nosb low pulls nos to VDD (0.42/1, weak
* against XMOSR, which clears it when PD falls): the slow edge crosses once. Without it the
* boost's own turn-off pushed nos back and EN toggled for 80 ns
XMOSK nos nosb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOIP nosb nos VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOIN nosb nos VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMODP nosd nosb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMODN nosd nosb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENP1 nen1 PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENP2 EN nosd nen1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMENN1 EN PDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN2 EN nosd VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEBP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMEBN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads (estimate): NPRE's run to the core, the one-shot's node
CNPRE NPRE VSS 20f
CNOS nos VSS 5f
.ends kp_boost
