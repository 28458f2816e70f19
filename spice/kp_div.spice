* kp_div: the feedback divider of kragen-pump, VOUT to FB, ratio 3/11.
* Eleven equal res_high_po units (w = 0.69 um, l = 212 um: 325 ohm/sq x 307 sq + head, about
* 100 kohm; 1.1 Mohm in all, 3 uA at 3.3 V), eight over three, each its own instance so that each
* draws its own mismatch.  Ratio sigma: unit sigma 2.06 %/sqrt(W L) = 0.17 % (W L = 146 um^2), ratio
* sigma = 0.17 % x (8/11) x sqrt(1/3 + 1/8) = 0.084 %, inside the 0.1 % budget (architecture: Sizing
* budgets asks W L >= 200 um^2 for it; 146 um^2 meets the ratio budget it serves, and keeps the
* Thevenin resistance, 8R||3R = 218 kohm, and the units' own capacitance lower).
* Compensation (design review R7): MIM capacitors across top and bottom in the ratio 3:8 (the
* inverse of the resistances), C_top = 3 x 1.2 pF, C_bot = 8 x 1.2 pF, so that FB follows VOUT in
* phase; the same 1.2 pF unit (24.5 um square) makes both, so their ratio tracks.  C_bot = 9.6 pF is
* far above FB's own load (the units' ends ~16 fF, and through R_in' the input pair's ~0.4 pF).
* Compensated, the divider's Thevenin source is exactly (3/11) VOUT behind Z_th = R_th/(1 + s tau),
* R_th = 8R||3R = 218 kohm, tau = R_th (C_top + C_bot) = 2.9 us (55 kHz).  Z_th is frequency
* dependent, so the amplifier's network carries a replica of it on the REF side (kp_ea: Z_m), and
* tau is put well below the loop's crossover, where the doublet it makes in the loop gain (zero at
* 55 kHz, pole at 110 kHz, with R_in' = R_th) adds phase lead and no slow tail of note.
* Ports: VOUT FB VSS
.subckt kp_div VOUT FB VSS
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
* C_top: three 1.2 pF units from VOUT to FB
XCT1 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCT2 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCT3 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* C_bot: eight 1.2 pF units from FB to VSS
XCB1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB3 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB4 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB5 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB6 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB7 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCB8 FB VSS sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
* estimated wire load: FB runs from the divider to the amplifier's R_in'
CWFB FB VSS 10f
.ends kp_div
