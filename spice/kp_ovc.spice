* kp_ovc: over-voltage comparator, with its own sense of VOUT
.subckt kp_ovc VDD VSS NBIAS PD VOUT REFSS OV
* sense string: eleven equal res_high_po units, eight over three, as kp_div's; 0.69 x 360 um,
* 165 kohm at tt (148 at fast_hot, res low): 1.82 Mohm, 1.76 / 1.62 / 1.97 uA at 3.3 V at tt /
* slow_cold / fast_hot (`ovc`), the budget 2 uA. W L = 248 um^2: unit sigma 2.06% / sqrt(W L) =
* 0.13%, ratio sigma 0.13% x (8/11) x sqrt(1/3 + 1/8) = 0.064% (`ovc`, 40 runs: 0.07%)
XRS1 VOUT sa1 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS2 sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS3 sa2 sa3 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS4 sa3 sa4 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS5 sa4 sa5 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS6 sa5 sa6 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS7 sa6 sa7 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS8 sa7 FBS VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS9 FBS sb1 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS10 sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.69 l=360
XRS11 sb2 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=360
* C_top: 3 x 0.81 pF (20 um square), FBS on every top plate (the bottom plates' parasitics on
* VOUT and VSS). tau = R_th (C_top + C_bot) = 361 kohm x 9.1 pF = 3.3 us
XCST1 FBS VOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCST2 FBS VOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCST3 FBS VOUT sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* trims, each its own instance. 3:8 alone: the tap 4.9% low near 1 MHz, 3.1% at 10 MHz, 0.60%
* of 3.3 V behind a 5 us ramp (`ovc`, tt, schematic): M1's gate and the units' own capacitance
* XCSTA: C_top = (3/8)(C_bot + C_par), C_par ~0.3 pF (M1, the strips at FBS); 7.4 um, ~0.11 pF
XCSTA FBS VOUT sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4
* XCSM: the upper strips' own lag (~28 fF a unit to VSS), fed at the upper string's middle;
* 11 um, ~0.24 pF. XCSTA alone (8 um) left 1.1% low at 1 MHz against 0.7% high at 10 MHz
XCSM sa4 VOUT sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* C_bot: 8 x 0.81 pF = 6.5 pF, about 30 times M1's gate
XCSB1 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB2 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB3 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB4 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB5 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB6 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB7 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSB8 FBS VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* input pair, lvt L = 2, one-row common centroid
* M1 (FBS) 8 fingers of 4/2, M2 (REFSS) 10: built-in offset ID/gm ln(5/4)
* sigma 0.92 mV at FBS (64, 80 um^2), 0.10% of VOUT
* threshold 1.92 / 1.66 / 2.02% (`ovc`, tt / slow_cold / fast_hot)
XM1 d1 FBS s VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=2 ad=5.44 as=5.44 pd=40.0 ps=40.0
XM2 d2 REFSS s VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 ad=6.8 as=6.8 pd=50.0 ps=50.0
* tail: one unit of the bias diode's 4/2, ~6 uA at tt
XMT s NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up keeper: ~2% of the tail unit (0.42/9 against 4/2, ~0.13 uA) always drawn from d2, so
* that once NBIAS is up and before the pair conducts (REFSS and FBS near 0 early in the soft
* start) M4 and M6 hold d1 high: the latch starts in the OV-low state. It raises both
* thresholds: +0.13% at tt against 0.42/20 (`ovc`, schematic), which read 1.49% at slow_cold
* once the tap followed VOUT (the lag had added 0.12-0.23% to the rising threshold). With it the
* middle of the hysteresis band reads 1.25 / 1.04 / 1.48% (`ovc`, tt / slow_cold / fast_hot)
XMK d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=9 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load, pfet_01v8_lvt L = 3: ~1 uA/um, gm/ID ~ 6 (tables, between L = 2 and 4 at tt), so its
* mismatch counts at 6/24 of its V_T at the input; 2.25 times the area of the 2/2 load, which
* took the threshold sigma from 0.17 to 0.14% and the delay from 21 to 39 ns (`ovc`, tt, a 4:5
* pair of 2.5 um fingers). Diodes M3 (d1), M4 (d2) 3/3; cross-coupled M5 (gate d1, drain d2),
* M6 (gate d2, drain d1) 3.75/3, alpha = 1.25 (earlier runs with 2/2 diodes: 1.1 gave 0.30% of
* hysteresis at tt, 1.2 gave 0.57% at fast_hot); each its own instance
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM4 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM5 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 ad=1.09 as=1.09 pd=8.08 ps=8.08
XM6 d1 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.75 l=3 ad=1.09 as=1.09 pd=8.08 ps=8.08
* second stage: M7 mirrors M3 twice (two fingers of 3/3): with d1 low it passes 2 x i1, 6 uA
* or more past the trip, against M8's ~3 uA, so x rises; with d1 high (M3 off) it is off and
* x is low. M8: nfet_01v8_lvt 1/1, about half the 4/2 unit, small so that NBIAS rising at PD's
* fall couples little charge into x (a 4/4 lifted x to 0.85 V for a few ns)
XM7 x d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=3 ad=1.02 as=1.74 pd=7.02 ps=12.58
XM8 x NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* PD: x to VSS (the bias is cut, so nothing else defines it and the inverter would conduct)
XMPD x PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* xb = not x; OV = nor(PD, xb) = x and not PD. Regular-V_T devices at the kit's logic sizes
* (little leakage in PD); OV drives one sky130_fd_sc_hd dfrtp_1 D input (~2 fF) and its wire
XMIN xb x VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIP xb x VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMNA OV PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMNB OV xb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPA nor PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMPB OV xb nor VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends kp_ovc
