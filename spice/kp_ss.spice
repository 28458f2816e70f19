* kp_ss: reference soft start
.subckt kp_ss VDD VSS PD SSDONE REF REFSS

* local logic, 0.42/0.5 (not minimum L: leakage at fast_hot, failures log); edges us apart
* DONE latch: set by SSDONE and RCH (REFSS has reached REF), cleared by PD
*   DONE = NOR(PD, DONEB); DONEB = AOI21(SSDONE.RCH, DONE); RUN = NOR(PD, DONE), RUNB
* so a REF late after PD (design review D5) keeps the ramp on past the count
XD1PA nd1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1PB DONE DONEB nd1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1NA DONE PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XD1NB DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* AOI21: pull-ups (SSDONE || RCH) then DONE; pull-downs SSDONE.RCH || DONE
XA1PA na1 SSDONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1PB na1 RCH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1PC DONEB DONE na1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1NA DONEB SSDONE na2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1NB na2 RCH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XA1NC DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* RUN, RUNB
XR1PA nr1 PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1PB RUN DONE nr1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1NA RUN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XR1NB RUN DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P RUNB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N RUNB RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias, on only in RUN: header (hvt, as kp_bias's: nA off), R_B into an lvt diode, the unit I_U.
* I_U = (VDD - V_GS)/R_B, V_GS ~0.5 V (lvt 4/4, a few uA): ~1.4 uA at slow_cold, ~2.5 uA at tt
* (from the slope, I_U/C_ss). In RUN kp_ss draws 9.7 / 12.1 / 14.9 uA at slow_cold / tt /
* fast_hot (ss_tran ss_irun_ua), for about 12 us a wake-up
XMH nh RUNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* R_B: 4 res_high_po units 0.69 x 240 um (~113 kohm each at tt), each its own instance
XRB1 nh nb1 VSS sky130_fd_pr__res_high_po w=0.69 l=240
XRB2 nb1 nb2 VSS sky130_fd_pr__res_high_po w=0.69 l=240
XRB3 nb2 nb3 VSS sky130_fd_pr__res_high_po w=0.69 l=240
XRB4 nb3 NBS VSS sky130_fd_pr__res_high_po w=0.69 l=240
XMB NBS NBS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NBS clamp out of RUN: the tail is cut
XMBC NBS RUNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* follower, two stages: a five-transistor OTA (nfet pair, pfet mirror) drives a pfet M5 into
* REFSS against a sink of one unit I_U; M5's source is fed through a limiter MPL of two units,
* so while REFSS is well below REF (M5 fully on) REFSS charges at (2 - 1) I_U less the network's
* current, a slope of about I_U/C_ss (three units, 2 I_U/C_ss, measured 0.20 V/us at slow_cold
* over the ramp above the pedestal, over the pump's budget below). Near REF the loop takes over with a transconductance
* A1 g_m5 (A1 ~ 5 measured at tt), so kp_core's ~0.1 uA after the ramp costs little; REFSS ends
* 1.4-2.9 mV below REF (ss_tran ss_step_mv), where a single-stage OTA at this slope left 4-16 mV
* (its G_m is tied to its slew current). REFSS with C_ss is the dominant pole; stage 1's output
* o1 is held low-impedance by R_1 (to the diode's node d2) so that its pole stays above the
* loop's unity gain: gm1 gm5 R_1^2 C_o1 < C_ss/2 gives R_1 < ~0.7 Mohm (an estimate; no AC run:
* the ramp ends without overshoot at the four corners run, ss_tran ss_over_mv < 0).
* the follower's supply VA, through a header off out of RUN: with it off, the lvt pfets (40 um,
* ~7 nA/um at V_GS = 0, fast_hot) leak nothing into REFSS, hence into REF, after SSDONE (without
* it ss_idone_na read 160 nA at fast_hot). hvt 4/0.15: a few mV at ~10 uA
XMHA VA RUNB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail, one unit; L 2 um; V_DS ~0.38 V at slow_cold (REF less the pair's V_GS, 0.52 V in the lvt
* table)
XMT tail NBS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair: lvt, so that at slow_cold the tail keeps its V_DS under REF = 0.9 V; W L = 32 um^2 each
* (sigma V_T 0.96 mV a device); weak inversion at ~1 uA a side, gm/ID ~ 23 (table, L 4 um).
* M1 on REF pulls o1 down (M5 on, REFSS up); M2 on REFSS feeds the diode
XM1 o1 REF tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 d2 REFSS tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* pfet mirror, lvt 4/4: V_SG ~0.75 V at slow_cold, leaving M1 and M2 ~0.4 V of V_DS. Its source
* s34 is fed through MSR, a replica of the limiter MPL (same gate, one unit through it, as through
* MPL at balance), so that s34 sits at s5 and o1 at d2 when REFSS is held (without it o1 sat
* 78 mV below d2 at tt and REFSS 14 mV below REF)
XMSR s34 pb VA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3 d2 d2 s34 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 o1 d2 s34 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* R_1, o1 to d2: 5 units 0.69 x 212 um (~0.5 Mohm); A1 = gm1 (R_1 + 1/gm3) ~ 20. At balance o1
* sits at d2 (M5 at twice M3's current and width), so R_1 carries no current and adds no offset
XR11 o1 r1_1 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XR12 r1_1 r1_2 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XR13 r1_2 r1_3 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XR14 r1_3 r1_4 VSS sky130_fd_pr__res_high_po w=0.69 l=212
XR15 r1_4 d2 VSS sky130_fd_pr__res_high_po w=0.69 l=212
* second stage: M5, two of M3's 4/4 (M3's density at two units; one 8/4 sat 15 mV from M3's V_SG
* at tt by the lvt pfet's width effect), g_m5 ~ 15 x I_U
XM5A REFSS o1 s5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5B REFSS o1 s5 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* limiter: two units mirrored from MPB (one unit from MNB); in triode once the loop holds
* REFSS (M5 then carries the sink's unit and the network's current)
XMNB pb NBS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPB pb pb VA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPL s5 pb VA VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sink: one unit; it also takes kp_core's current into REFSS at release (INM preset to REF).
* Through a switch on RUN (lvt, ~1 kohm): two off devices in series leak little from REFSS, which
* after SSDONE is REF
XMKS REFSS RUN nk VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK nk NBS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* out of RUN: o1, d2 and pb to VA, so that M5 and the limiter are off and REFSS is left to S_ss
* or to the PD discharge; tied to VA, not VDD, so that nothing but the hvt header feeds the lvt
* nfets' leakage (to VDD, 160 nA flowed at fast_hot after SSDONE, through MNB and the pair)
XMP1 o1 RUN VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP2 d2 RUN VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP3 pb RUN VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RCH: REFSS within delta of REF, biased in RUN only (off with VA after DONE)
* delta = n kT/q ln 2 ~ 20 mV at tt (REFSS pair twice REF's): above the follower's 1.4-2.9 mV
* residual with its 3 sigma; a REF late by 1 us closes S_ss ~20 mV short (VOUT +2%, from below)
XMRT rt NBS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair, lvt 4/4 units; REFSS side two units
XMRA ra REF rt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB1 rb REFSS rt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRB2 rb REFSS rt VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mirror load, lvt 4/4, from VA
XMRC ra ra VA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD rb ra VA VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* RCH = not rb, on VA
XMRIP RCH rb VA VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRIN RCH rb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* S_ss, closed on DONE: lvt and wide, as at 0.9 V, slow_cold (VDD 1.62 V) both devices have only
* 0.2-0.3 V of overdrive; under 1 kohm against R_in (ss_tran ron_kohm)
XMBN REF DONE REFSS VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMBP REF DONEB REFSS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* C_ss: 8 MIM 35 x 35 um, 2.45 pF each, 19.6 pF in run, in two parts: C_a (2 units) on REFSS and
* C_b (6 units) on nped. The pedestal: in PD C_a is discharged and C_b charged to REF; when PD
* falls C_b joins REFSS, which starts at REF x 6/8 = 0.675 V (the MIM ratio) and ramps from there.
* Why: the amplifier's nfet input pair has no current below a common mode of about 0.6 V (FB and
* REFSS, through the network), so a ramp from 0 V left the loop open while VOUT was under 2.2 V
* and the network's common mode was slow to come back: with the clock starting 4 us after PD
* (`events`, tt, 50 uA) VOUT came within 1% about 9 us after the first clock edge, and 4.9 us with
* the pedestal (failures log). With it VOUT rises at the pump's own pace to about 2.5 V, and the
* ramp, at the slope above, covers 2.5 -> 3.3 V.
* REF gives C_b's charge (13 pC) at each power-down: a transient, no DC current.
XC1 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC2 REFSS VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC3 nped VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC4 nped VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC5 nped VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC6 nped VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC7 nped VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XC8 nped VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* C_b's switches, regular V_T (pA off, so REF gives no DC current in PD): to REF in PD (V_GS
* 0.7-1.1 V: a few kohm, 14.7 pF charged in well under the 1 us shortest power-down); to REFSS
* out of PD, on PDB (V_GS 0.7-1.3 V over the ramp)
XMPC nped PD REF VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN nped PDB REFSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI4P PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4N PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* C_ss discharge in PD: a few kohm on 20 pF; regular V_T, as an lvt would leak from REFSS in run
XMD REFSS PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads (estimate)
CO1 o1 VSS 5f
CD2 d2 VSS 5f
CPB pb VSS 5f
CS5 s5 VSS 5f
CS34 s34 VSS 5f
CVA VA VSS 10f
CTAIL tail VSS 5f
CREFSS REFSS VSS 10f
CNPED nped VSS 5f
CRB rb VSS 5f
CRT rt VSS 5f
.ends kp_ss
