* kp_bias: resistor-set bias
* Ports: VDD VSS PD NBIAS. I_B = (VDD - V_GS)/R_B into a diode-connected nfet_01v8_lvt; the
* amplifier's tails mirror NBIAS 1:2:4. R_B is made of the unit that forms the amplifier's loads,
* so each stage's drop I*R/2 = k*(VDD - V_GS) tracks over process and temperature (specification:
* Parts; reference paper, Sections II-B and IV). PD high opens the branch and clamps NBIAS to VSS.
.subckt kp_bias VDD VSS PD NBIAS
* PD header: hvt for low leakage in PD; W/L 2/0.5 drops ~10 mV at 6 uA with V_SG = VDD
XMH nh PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_B: 10 units of 20 kohm, ~200 kohm: I_B ~ 6 uA at tt (VDD 1.8 V, V_GS 0.60 V)
XRB1 nh  nb1 VSS kp_ru
XRB2 nb1 nb2 VSS kp_ru
XRB3 nb2 nb3 VSS kp_ru
XRB4 nb3 nb4 VSS kp_ru
XRB5 nb4 nb5 VSS kp_ru
XRB6 nb5 nb6 VSS kp_ru
XRB7 nb6 nb7 VSS kp_ru
XRB8 nb7 nb8 VSS kp_ru
XRB9 nb8 nb9 VSS kp_ru
XRB10 nb9 NBIAS VSS kp_ru
* bias diode, the tail unit: W/L 4/2, gm/ID ~ 14 at 6 uA, V_GS ~ 0.60 V at tt;
* L = 2 um for the mirrors' output resistance and matching
XMB NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PD clamp: NBIAS to VSS, every tail cut at once
XMC NBIAS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kp_bias

* kp_ru: the core's unit resistor
* res_high_po 0.69 x 41.8 um: 325 ohm/sq x 60.9 sq plus one head, ~20 kohm. Loads, R_B and the
* network's small resistors are strings of it, one instance a unit so each draws its own mismatch.
.subckt kp_ru a b sub
XR a b sub sky130_fd_pr__res_high_po w=0.69 l=41.8
.ends kp_ru
