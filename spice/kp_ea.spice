* kp_ea: error amplifier in its type-II network
.subckt kp_ea VDD VSS NBIAS PD HOLD SSDONE OV REF FB REFSS OUT npre
* the op-amp: non-inverting input INP, inverting INM
XOA VDD VSS NBIAS INP INM OUT kp_oa

* type-II network
*   REFSS -Z_m- R_in - INM; INM -C_f- nx -R_f- OUT
*   FB -R_in'- INP; INP -C_f'- ny -R_f'- VSS
* Both inputs see the same impedance: Z_th + R_in' on one side, R_src + Z_m + R_in on the other
* (R_src: REF's 1 kohm source and kp_ss's switches, ~2 kohm, 1% of R_in).

* Z_m, a replica of the divider's Z_th: R_m = two divider units (0.69 x 212, 100 kohm each) and
* one 0.69 x 38.5 (18 kohm), 218 kohm = R_th, so it tracks; C_m = 11 of the divider's 1.2 pF units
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
* R_in = R_in' = 2 network units, 220 kohm, about R_th: the input impedance falls only 2:1
* (438 -> 220 kohm) across the Z_th doublet at 55-110 kHz
XRIN1 rm_o rin_m VSS kp_rn
XRIN2 rin_m rin_o VSS kp_rn
* R_in's switch at INM, open on HOLD (the top ties it to PDI: held integrator, failures log). It passes
* 0.9 V: at slow_cold (VDD 1.62 V, -40 C) a regular nfet's V_GS 0.72 V is under its V_T, so the
* pfet is lvt 20/0.35 (1-2 kohm there, 1% of R_in); the nfet 4/0.15 helps at the other corners
* and leaks little in PD. R_in' has the same switch (matched)
XMRN rin_o HOLDB INM VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP rin_o HOLD INM VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* C_f = 9.75 pF (69.8 um square), R_f = R_in: zero 1/(2 pi R_f C_f) ~ 74 kHz ~ f_c/4, the loop
* crossing at f_c ~ (R_f/R_in) f_P ~ 0.3 MHz for g_mp ~ 2.5 mS. At f_c/4 (not the loop budget's
* f_c/8) the doublet's tail (tau ~ R_f C_f) is short: `top` wakes in about 5 us at tt with the
* REF step's overshoot near 2%
XCF INM nx sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8
XRF1 nx rf_m VSS kp_rn
XRF2 rf_m rf_o VSS kp_rn
* R_f's PD switch to OUT, open in PD so nx's preset draws nothing from OUT. It passes the pass
* gate's level, 0.88 V at slow_cold, so the pfet is lvt, beside an nfet 4/0.15; L = 1 um as in PD
* its V_GS is zero (gate on PD, OUT at VDD) and its leakage would lift nx's preset at fast_hot.
* 3 x 20/1: ~5 kohm at slow_cold (2% of R_f), ~40 nA of leakage at fast_hot (DC run)
XMFN rf_o PDB OUT VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP1 rf_o PD OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFP2 rf_o PD OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFP3 rf_o PD OUT VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* R_in', FB side
XRINP1 FB rinp_m VSS kp_rn
XRINP2 rinp_m rinp_o VSS kp_rn
* R_in''s switch at INP, as R_in's
XMRPN rinp_o HOLDB INP VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPP rinp_o HOLD INP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
* C_f' and R_f', matched to C_f and R_f
XCFP INP ny sky130_fd_pr__cap_mim_m3_1 w=69.8 l=69.8
XRFP1 ny rfp_m VSS kp_rn
XRFP2 rfp_m rfp_o VSS kp_rn
* R_f''s PD switch to VSS, matching R_f's; 2/0.15 at V_GS = VDD: ~0.2 kohm, 0.1% of R_f'
XMFPN rfp_o PDB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* integrator preset (design review R3)
* In PD both sides are preset to one history, as if FB and REFSS had been at 0.9 V with the pass
* off: INM and INP to REF, ny to VSS, nx to npre. C_f' holds INP - ny = 0.9 V, its regulating
* value; C_f holds 0.9 V - npre, 125-170 mV on the pass-off side of its regulating value (`top`,
* three corners). At release REFSS and FB both start from 0 V, a fall that the difference
* cancels: the output starts at nx's preset and follows (Z_f/R_in)(FB - REFSS) as REFSS ramps.
* Switches W = 1 um unless noted; leakage < 1 nA at fast_hot.

* PDB
XMIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* HOLDB: R_in, R_in' switches
XMHP HOLDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMHN HOLDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* INM and INP to REF: they pass 0.9 V, so the pfet is lvt 4/0.35 (its shortest L), a few kohm
* at slow_cold; in run its gate (PDB) is at VDD, above both its ends
XMSMN INM PD REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSMP INM PDB REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSPN INP PD REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSPP INP PDB REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* nx to npre, ny to VSS. nx's switch carries C_f's whole preset, about 1 V from 0 V after a supply
* ramp: the lvt 4/0.35 pfet passes npre's level (~1 V) but near 0 V its V_SG at slow_cold left
* nx 0.4 V short 1 us after the ramp (`ramp_short`); the nfet 4/0.15 beside it (gate PD) carries
* the low part. Both off in run (npre then floats to VDD: their leakage into nx flows in R_f, not C_f)
XMSX nx PDB npre VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSXN nx PD npre VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSY ny PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* npre: a 1/280 replica of the pass device (1/0.5 against 280/0.5), diode-connected from VDD,
* fed ~0.3 uA in PD by 4 x 175 um of res_xhigh_po (2 kohm/sq, w 0.35: ~1 Mohm each). At a third
* of the pass's current density in regulation at tt (0.3 mA / 280 um), npre sits a little above
* the regulating gate and tracks it over process and temperature (architecture: Power-down and
* wake-up). In run the nfet opens, npre floats towards VDD and XMSX is off. Cost: ~0.4 uA in
* PD at fast_hot (`pd`)
XMRE npre npre VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRRE1 npre nre1 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XRRE2 nre1 nre2 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XRRE3 nre2 nre3 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XRRE4 nre3 nre4 VSS sky130_fd_pr__res_xhigh_po_0p35 w=0.35 l=175
XMRS nre4 PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* npre is a port: kp_boost (beside the core) drives it for the first ~1 us of each power-down
* (failures log, "The shortest power-down")

* anti-windup while the soft start runs: with OV high and SSDONE low, INM gives I_aw, ~0.6 uA from
* a 0.42/2 lvt on NBIAS (a tenth of the tail unit's W/L), so that C_f unwinds towards pass-off at
* I_aw/C_f ~ 60 mV/us while pulses are skipped. The soft start's ramp leaves C_f on the pass-on side
* by the ramp's current; the skip alone holds the average error near zero and left VOUT in the
* skip's relaxation cycle for 10-20 us where the ramp is fastest (ss, 1.62 V, -40 C, passives
* low). After SSDONE the skip alone acts, as before (the load steps' rows)
XMAWI naw NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAWS INM AWEN naw VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* the same pair on INP, its switch held off: both inputs see the same leakage
XMAWID nawd NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAWSD INP VSS nawd VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* AWEN = NOR(OVB, SSDONE)
XMOVP OVB OV VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMOVN OVB OV VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAWP1 naw1 OVB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAWP2 AWEN SSDONE naw1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMAWN1 AWEN OVB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMAWN2 AWEN SSDONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends kp_ea

* kp_oa: the dual single-Miller op-amp ("60-dB 70-V/us Three-Stage Op-Amp With Dual
* Single-Miller Frequency Compensation in GaN-IC Technology", Sections II and III)
.subckt kp_oa VDD VSS NBIAS INP INM OUT

* stage 1: I_T1 = 1 tail unit (~6 uA), 3 uA a side
* pair 30/3: 90 um^2 each, sigma_VT = 5.456 mV.um/sqrt(WL) = 0.58 mV a device, 0.81 mV the pair
* (architecture: Sizing budgets); weak inversion at 3 uA, gm/ID ~ 21, gm ~ 66 uS
XM1 o1a INP s1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
XM2 o1b INM s1 VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=3 ad=8.7 as=8.7 pd=60.58 ps=60.58
* tail: one unit of the bias diode's 4/2
XMT1 s1 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R1 = 8 units (160 kohm): drop 0.48 V = 0.4 (VDD - V_GS), o1 CM ~ 1.32 V at tt;
* gain G_m1 R_o1 ~ 10.6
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

* stage 2: I_T2 = 2 tail units (~12 uA), 6 uA a side
* pair 10/1 (10 um^2; its 1.7 mV a device is divided by stage 1's gain): gm/ID ~ 17, gm ~ 100 uS
XM3 o2a o1a s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM4 o2b o1b s2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT2A s2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2B s2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R2 = 5 units (100 kohm): drop 0.6 V, o2 CM ~ 1.2 V, room for the third pair above its
* sources; gain ~ 10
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

* stage 3: I_T3 = 4 tail units (~24 uA), 12 uA a side
* pair 20/0.5: gm/ID ~ 21, gm ~ 250 uS; M6's drain is the main output (R5), M5's the auxiliary
* one (diode)
XM5 aux o2a s3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM6 OUT o2b s3 VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT3A s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3B s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3C s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT3D s3 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R5 = 3 units (60 kohm = R_o3): drop 0.72 V, output balanced at ~1.08 V at tt. Driven hard
* it reached 0.57 V at slow_cold in `top` (M6 in triode), below the 0.81 V the pass needs for
* 0.5 mA there (pass_pd). ea_ac pm_deg 59.1 / 63.4 / 56.2 at tt / slow_cold / fast_hot
XR51 VDD r5_1 VSS kp_ru
XR52 r5_1 r5_2 VSS kp_ru
XR53 r5_2 OUT VSS kp_ru
* auxiliary load: lvt diode 4/1, gm ~ 72 uS at 12 uA: R_G = 1/g_m7 ~ 14 kohm ~ R5/4, under
* R_o3 as the paper requires (Section III: R_G < R_o3 for the p3-z2 cancellation)
XM7 aux aux VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dual single-Miller compensation: C_C2 from OUT back to o1a, C_C1 from aux back to o1b (each
* path inverting through stages 2 and 3); C_C1 = C_C2 = 2.2 pF (33 um MIM square):
* GBW = G_m1/(C_C2 + R_G/(2 R_o3) C_C1) = 66 uS / (1.17 x 2.2 pF) ~ 4 MHz (eq. 10); p2 ~ 2 z1
XCC2 OUT o1a sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XCC1 aux o1b sky130_fd_pr__cap_mim_m3_1 w=33 l=33
.ends kp_oa


* kp_rn: the network's unit resistor, res_high_po 0.69 x 233 um, ~110 kohm
.subckt kp_rn a b sub
XR a b sub sky130_fd_pr__res_high_po w=0.69 l=233
.ends kp_rn
