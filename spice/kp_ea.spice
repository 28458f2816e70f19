* kp_ea: error amplifier of kragen-pump.
* The op-amp is the three-stage amplifier of the reference paper ("60-dB 70-V/us Three-Stage Op-Amp
* With Dual Single-Miller Frequency Compensation in GaN-IC Technology", Sections II and III):
* three resistively loaded nfet_01v8_lvt source-coupled stages, tails 1:2:4 mirrored from NBIAS,
* the third stage loaded by R5 at the main output and by a diode at the auxiliary output
* (R_G = 1/g_m7 ~ R5/4), and one matched cap_mim_m3_1 Miller capacitor in each differential path:
* C_C2 from the main output back to first-stage output o1a, C_C1 from the auxiliary output back to
* o1b (each path inverting through stages 2 and 3).  GBW = G_m1/(C_C2 + R_G/(2 R_o3) C_C1), eq. (10).
* Around it, the matched difference type-II network (architecture: The loop):
*   REFSS -Z_m- R_in - INM, and from INM: C_f - nx - R_f - OUT
*   FB   -R_in'- INP, and from INP: C_f' - ny - R_f' - VSS
* FB is the compensated divider's output: (3/11) VOUT behind Z_th = R_th/(1 + s tau) (kp_div).  Z_m
* is a replica of Z_th (R_m = R_th, C_m = C_top + C_bot), so that both inputs see the same
* impedance, Z_th + R_in' on one side and R_src + Z_m + R_in on the other (R_src: REF's 1 kohm source
* and kp_ss's switches, ~2 kohm, 1% of R_in), and OUT = (Z_f/(Z_m + R_in))((3/11) VOUT - REFSS).
* Power-down: the tails follow NBIAS to zero, every load pulls its node to VDD, so OUT (the pass
* gate) sits at VDD.  The integrator preset (design review R3, below): while PD is high, R_in and
* R_in' are opened at the op-amp's inputs, INM and INP are tied to REF, ny to VSS and nx to npre
* (a pass replica's gate voltage, below), so that C_f' holds its regulating 0.9 V and C_f
* 0.9 V - npre, a little on the pass-off side of its regulating value.
* Ports: VDD VSS NBIAS PD REF FB REFSS OUT.  REF is added to the architecture's ports: it is the
* preset's source; it draws no DC current (the preset only charges the two C_f while PD is high).
.subckt kp_ea VDD VSS NBIAS PD REF FB REFSS OUT
* the op-amp (kp_oa, below): non-inverting input INP, inverting INM
XOA VDD VSS NBIAS INP INM OUT kp_oa

* ---- matched difference type-II network -------------------------------------------------------
* R_in = R_in' = 2 network units (kp_rn, ~110 kohm each) = 220 kohm, about R_th, so that the
* input impedance falls only 2:1 (438 -> 220 kohm) across the Z_th doublet at 55-110 kHz.
* R_f = R_in: above the doublet the loop crosses at f_c ~ (R_f/R_in) f_P ~ 0.3 MHz for g_mp
* ~ 2.5 mS.  C_f = 9.75 pF (69.8 um square): zero 1/(2 pi R_f C_f) ~ 74 kHz ~ f_c/4. The
* architecture's loop budget puts it at f_c/8 (19.5 pF); there the type-II doublet's tail
* (tau ~ R_f C_f) held the wake-up near 13 us at tt, and at f_c/4 `top` wakes in about 5 us with
* the REF step's overshoot still near 2% (docs/failures.md).
* Z_m: R_m = two divider units (w 0.69, l 212, 100 kohm each) and one of l = 38.5 (18 kohm), 218
* kohm, the divider's own resistor so that it tracks R_th; C_m = 11 of the divider's 1.2 pF units.
XRM1 REFSS rm_1 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRM2 rm_1 rm_2 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XRM3 rm_2 rm_o VSS sky130_fd_pr__res_high_po w=0.69 l=38.5
XCM1 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM2 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM3 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM4 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM5 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM6 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM7 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM8 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM9 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM10 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XCM11 REFSS rm_o sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
XRIN1 rm_o rin_m VSS kp_rn
XRIN2 rin_m rin_o VSS kp_rn
* R_in's PD switch at INM, open in PD so that the preset of INM to REF (below) draws no current
* into REFSS (discharged in PD). It passes 0.9 V: at slow_cold (VDD 1.62 V, -40 C) a regular
* nfet has V_GS 0.72 V, under its V_T, and a regular pfet 8/0.15 left ~100 kohm (net_ac's flat
* gain fell 5 dB there), so the pfet is lvt, 20/0.35 (about 1-2 kohm there, 1% of R_in); the
* nfet_01v8 4/0.15 helps at the other corners and leaks little in PD. The same switch sits in
* R_in' (matched).
XMRN rin_o PDB INM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP rin_o PD INM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCF INM nx sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8
XRF1 nx rf_m VSS kp_rn
XRF2 rf_m rf_o VSS kp_rn
* R_f's PD switch: a transmission gate between R_f and OUT, open in PD so that the preset of nx
* (below) draws no current from OUT through R_f.  It passes the pass gate's level, 0.85 V at
* slow_cold: there a regular 4/0.15 pfet and 2/0.15 nfet added hundreds of kohm to R_f, and the
* network's common-mode current through that unmatched resistance put VOUT 1.3% low
* (docs/failures.md). So the pfet is lvt, beside an nfet_01v8 4/0.15; and at L = 1 um, because in
* PD its V_GS is zero (gate on PD, OUT at VDD): an lvt 20/0.35 leaked 0.77 uA at fast_hot (0.2 V
* across it), which outweighed the replica that sets nx's preset (below) and lifted it 40-70 mV.
* At 60/1: about 5 kohm at slow_cold passing 0.88 V (2% of R_f), about 40 nA of leakage at
* fast_hot (a DC run: an lvt 40/1 leaks 26 nA there; a regular pfet 40/0.15 would be 127 kohm
* at slow_cold).
XMFN rf_o PDB OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP rf_o PD OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 m=3 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRINP1 FB rinp_m VSS kp_rn
XRINP2 rinp_m rinp_o VSS kp_rn
* R_in''s PD switch at INP, as R_in's: open in PD so that INP's preset draws nothing from the
* divider (VOUT held at ground in PD).
XMRPN rinp_o PDB INP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPP rinp_o PD INP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCFP INP ny sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8
XRFP1 ny rfp_m VSS kp_rn
XRFP2 rfp_m rfp_o VSS kp_rn
* The PD switch of R_f' to VSS, open in PD, so that R_f' and R_f see matched switches (in PD ny is
* held at VSS by its preset, so no current would flow either way).
* nfet W/L = 2/0.15 with V_GS = VDD: about 0.2 kohm, 0.1% of R_f'.
XMFPN rfp_o PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- integrator preset (design review R3) -----------------------------------------------------
* Both sides of the network are preset to one history, as if FB and REFSS had both been at 0.9 V
* with the pass off: INM and INP tied to REF, ny to VSS (its regulating level: no DC current in
* R_f'), nx to npre. C_f' then holds INP - ny = 0.9 V, its regulating value, and C_f holds
* INM - nx = 0.9 - npre, 125-170 mV on the pass-off side of its regulating value (0.9 V less the
* pass gate's regulating level; `top` at the three corners). At release REFSS and FB are both at 0 V: each side sees the same 0.9 V fall, which the
* difference cancels, so the output starts at nx's preset (pass off) and then follows
* (Z_f/R_in)(FB - REFSS) as REFSS ramps. (A preset that left INP at FB's 0 V with ny at REF put
* C_f' 1.8 V from its regulating value and wound the loop up at every wake-up: docs/failures.md.)
* The other switches are W = 1 um; leakage < 1 nA at fast_hot.
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INM and INP to REF: they pass 0.9 V, so the pfet is lvt (at slow_cold a regular 1/0.15 pair was
* about a megohm there, and a 3 us power-down from regulation left C_f's preset mostly undone:
* docs/failures.md); 4/0.35 (the lvt pfet's shortest L), a few kohm. In run its gate (PDB) is
* at VDD, above both its ends.
XMSMN INM PD REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSMP INM PDB REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN INP PD REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPP INP PDB REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSX nx PDB npre VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSY ny PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nx's preset level npre: a replica of the pass device, 1/280 of it (pfet_01v8_lvt 1/0.5 against
* 280/0.5), diode-connected from VDD and fed about 0.3 uA by 4 x 175 um of res_xhigh_po (2 kohm/sq,
* w = 0.35: about 1 Mohm each) while PD is high. Its current density is about a third of the pass
* device's in regulation at tt (0.3 mA / 280 um), so npre sits a little above the pass gate's
* regulating level at each corner and tracks it over process and temperature: the output starts
* near its operating point with the pass nearly off (architecture: Power-down and wake-up), and
* the integrator has little to move at wake-up. The branch's nfet opens in run, where npre floats
* up towards VDD and XMSX is off. Cost: about 0.4 uA more in power-down at fast_hot (`pd`: 0.50 uA
* against 0.12 uA before). (A preset of nx to VDD left a slow tail: docs/failures.md.)
XMRE npre npre VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRE1 npre nre1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XRRE2 nre1 nre2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XRRE3 nre2 nre3 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XRRE4 nre3 nre4 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XMRS nre4 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ---- estimated wire loads ---------------------------------------------------------------------
CWM INM VSS 5f
CWP INP VSS 5f
.ends kp_ea

* kp_oa: the three-stage dual single-Miller op-amp alone (its own bench measures it in
* unity-gain feedback).  Ports: VDD VSS NBIAS INP INM OUT
.subckt kp_oa VDD VSS NBIAS INP INM OUT

* ---- stage 1: I_T1 = 1 tail unit (~6 uA), 3 uA a side -----------------------------------------
* Input pair W/L = 30/3 (90 um^2 each: sigma_VT = 5.456 mV.um/sqrt(WL) = 0.58 mV a device, 0.81 mV
* the pair; architecture: Sizing budgets).  At 3 uA: weak inversion, gm/ID ~ 21, gm ~ 66 uS.
XM1 o1a INP s1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 o1b INM s1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* tail: one unit of the bias diode's W/L = 4/2
XMT1 s1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R1 = 8 units (160 kohm): drop 3 uA x 160 k = 0.48 V = 0.4 (VDD - V_GS), o1 CM ~ 1.32 V at tt;
* gain G_m1 R_o1 ~ 10.6.
XR1A1 VDD r1a_1 VSS kp_ru
XR1A2 r1a_1 r1a_2 VSS kp_ru
XR1A3 r1a_2 r1a_3 VSS kp_ru
XR1A4 r1a_3 r1a_4 VSS kp_ru
XR1A5 r1a_4 r1a_5 VSS kp_ru
XR1A6 r1a_5 r1a_6 VSS kp_ru
XR1A7 r1a_6 r1a_7 VSS kp_ru
XR1A8 r1a_7 o1a VSS kp_ru
XR1B1 VDD r1b_1 VSS kp_ru
XR1B2 r1b_1 r1b_2 VSS kp_ru
XR1B3 r1b_2 r1b_3 VSS kp_ru
XR1B4 r1b_3 r1b_4 VSS kp_ru
XR1B5 r1b_4 r1b_5 VSS kp_ru
XR1B6 r1b_5 r1b_6 VSS kp_ru
XR1B7 r1b_6 r1b_7 VSS kp_ru
XR1B8 r1b_7 o1b VSS kp_ru

* ---- stage 2: I_T2 = 2 tail units (~12 uA), 6 uA a side ---------------------------------------
* Pair W/L = 10/1 (10 um^2; its 1.7 mV a device is divided by stage 1's gain): gm/ID ~ 17,
* gm ~ 100 uS.
XM3 o2a o1a s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 o2b o1b s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2A s2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2B s2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R2 = 5 units (100 kohm): drop 0.6 V, o2 CM ~ 1.2 V, which leaves the third pair's drains room
* above its sources; gain ~ 10.
XR2A1 VDD r2a_1 VSS kp_ru
XR2A2 r2a_1 r2a_2 VSS kp_ru
XR2A3 r2a_2 r2a_3 VSS kp_ru
XR2A4 r2a_3 r2a_4 VSS kp_ru
XR2A5 r2a_4 o2a VSS kp_ru
XR2B1 VDD r2b_1 VSS kp_ru
XR2B2 r2b_1 r2b_2 VSS kp_ru
XR2B3 r2b_2 r2b_3 VSS kp_ru
XR2B4 r2b_3 r2b_4 VSS kp_ru
XR2B5 r2b_4 o2b VSS kp_ru

* ---- stage 3: I_T3 = 4 tail units (~24 uA), 12 uA a side --------------------------------------
* Pair W/L = 20/0.5: gm/ID ~ 21, gm ~ 250 uS.  M6's drain is the main output (R5), M5's the
* auxiliary one (diode).
XM5 aux o2a s3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6 OUT o2b s3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3A s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3B s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3C s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3D s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R5 = 3 units (60 kohm = R_o3): drop 0.72 V, output balanced at ~1.08 V at tt; driven hard the
* output reached 0.57 V at slow_cold in `top` (M6 then in triode), below the 0.81 V that the pass
* device needs for 0.5 mA there (pass_pd). With 2 units the floor, VDD - I_T3 R5 ~ 0.85 V at slow_cold,
* held the pass short of its current there (docs/failures.md). ea_ac: pm_deg 59.1 / 63.4 / 56.2
* at tt / slow_cold / fast_hot.
XR51 VDD r5_1 VSS kp_ru
XR52 r5_1 r5_2 VSS kp_ru
XR53 r5_2 OUT VSS kp_ru
* Auxiliary load: pfet_01v8_lvt diode W/L = 4/1, gm ~ 72 uS at 12 uA: R_G = 1/g_m7 ~ 14 kohm
* ~ R5/4, under R_o3 as the paper requires (Section III: R_G < R_o3 for the p3-z2 cancellation).
XM7 aux aux VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- dual single-Miller compensation ----------------------------------------------------------
* C_C1 = C_C2 = 2.2 pF (33 x 33 um MIM): GBW = 66 uS / (1.17 x 2.2 pF) ~ 4 MHz (eq. 10); p2 ~ 2 z1.
XCC2 OUT o1a sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCC1 aux o1b sky130_fd_pr__cap_mim_m3_1 w=33 l=33

* ---- estimated wire loads
CW1A o1a VSS 5f
CW1B o1b VSS 5f
CW2A o2a VSS 5f
CW2B o2b VSS 5f
CWAX aux VSS 5f
CWO OUT VSS 10f
.ends kp_oa


* kp_rn: the network's unit resistor, res_high_po w = 0.69 um, l = 233 um: ~110 kohm.
.subckt kp_rn a b sub
XR a b sub sky130_fd_pr__res_high_po w=0.69 l=233
.ends kp_rn
