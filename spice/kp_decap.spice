* kp_decap: VDD decoupling
.subckt kp_decap VDD VSS
* MOS capacitor, nfet_01v8 inverted (gate on VDD): ~8.3 fF/um^2 at 1.62-1.98 V, 120 x 20/10 um,
* 24,000 um^2 of gate, ~200 pF; against the bench's 2 nH: Z0 = sqrt(L/C) ~ 3 ohm, f0 ~ 250 MHz
* channel ESR ~100 ohm a unit (R_sq L/12W), ~1 ohm over the 120: damps the LC with the 1 ohm
* no gate tunnelling in the kit's models (igcmod = 0); estimate a few nA over this area
XMC VSS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=10 m=120 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends kp_decap
