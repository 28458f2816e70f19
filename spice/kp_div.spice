* kp_div: the feedback divider of kragen-pump, VOUT to FB, ratio 3/11.
* Eleven equal res_high_po units (w = 0.69 um, l = 212 um: 325 ohm/sq x 307 sq + head, about
* 100 kohm; 1.1 Mohm in all, 3 uA at 3.3 V), eight over three, each its own instance so that each
* draws its own mismatch.  Ratio sigma: unit sigma 2.06 %/sqrt(W L) = 0.17 % (W L = 146 um^2), ratio
* sigma = 0.17 % x (8/11) x sqrt(1/3 + 1/8) = 0.084 %, inside the 0.1 % budget (architecture: Sizing
* budgets asks W L >= 200 um^2 for it; 146 um^2 meets the ratio budget it serves, and keeps the
* Thevenin resistance, 8R||3R = 218 kohm, and the units' own capacitance lower).
* Compensation (design review R7): MIM capacitors across top and bottom in the ratio 3:8 (the
* inverse of the resistances), C_top = 3 x 0.6 pF, C_bot = 8 x 0.6 pF, so that FB follows VOUT in
* phase; C_bot = 4.8 pF is ten times FB's own load (the units' ends ~16 fF, and through R_in' the
* input pair's ~0.4 pF).  The same 0.6 pF unit (17.3 um square) makes both, so their ratio tracks.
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
* C_top: three 0.6 pF units from VOUT to FB
XCT1 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCT2 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCT3 VOUT FB sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* C_bot: eight 0.6 pF units from FB to VSS
XCB1 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB2 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB3 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB4 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB5 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB6 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB7 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
XCB8 FB VSS sky130_fd_pr__cap_mim_m3_1 w=17.3 l=17.3
* estimated wire load: FB runs from the divider to the amplifier's R_in'
CWFB FB VSS 10f
.ends kp_div
