* kp_div: feedback divider
* Ports: VOUT FB VSS. FB = (3/11) VOUT from eleven equal res_high_po units, eight over three (1.1
* Mohm, 3 uA at 3.3 V), compensated by MIM capacitors 3:8 across top and bottom (design review
* R7), so FB follows VOUT in phase behind Z_th = R_th/(1 + s tau), R_th = 8R||3R = 218 kohm.
.subckt kp_div VOUT FB VSS
* divider units, 0.69 x 212 um: 325 ohm/sq x 307 sq + head, ~100 kohm, each its own instance.
* W L = 146 um^2: unit sigma 2.06 %/sqrt(W L) = 0.17 %, ratio sigma 0.17 % x (8/11) x
* sqrt(1/3 + 1/8) = 0.084 %, inside the 0.1 % budget, though under the 200 um^2 that
* architecture: Sizing budgets asks; the smaller unit keeps R_th and the units' capacitance lower
XRD1 VOUT d1 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD2 d1 d2 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD3 d2 d3 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD4 d3 d4 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD5 d4 d5 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD6 d5 d6 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD7 d6 d7 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD8 d7 FB VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD9 FB d8 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD10 d8 d9 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRD11 d9 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=212
* C_top: 3 x 1.2 pF (24.5 um square), the inverse of the resistances' 8:3; one unit for top
* and bottom so the ratio tracks. tau = R_th (C_top + C_bot) = 2.9 us (55 kHz): well below the
* crossover, its loop doublet (zero 55 kHz, pole 110 kHz with R_in' = R_th) adds phase lead;
* kp_ea's Z_m replicates Z_th on the REF side
XCT1 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCT2 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCT3 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* C_bot: 8 x 1.2 pF = 9.6 pF, far above FB's own load (units' ends ~16 fF, the input pair's
* ~0.4 pF through R_in')
XCB1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB3 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB4 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB5 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB6 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB7 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB8 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
.ends kp_div
