* kp_ovc: over-voltage comparator
* Ports: VDD, VSS supplies; NBIAS, kp_bias's diode (the tail unit, ~6 uA at tt; clamped to VSS
* in PD); PD, power-down (high: OV low); FB, the divider's tap (3/11 VOUT, gate input only);
* REFSS, the soft-started reference (gate input only); OV, 0/VDD logic, high while FB exceeds
* REFSS by about 2% (falls about 1% lower), into a kit flop's D input in the sequencer.
* Architecture: Next: VOUT bounded in every state. An nfet pair with a built-in offset (M1 on FB
* is 3/4 of M2 on REFSS, so FB must exceed REFSS by ID/gm ln(4/3)) into a pfet load with
* positive feedback (cross-coupled devices alpha = 1.25 times the diodes: the side that holds
* the current lets go only when the other draws about alpha times as much, hysteresis
* 2 (ID/gm) ln(alpha)); a pfet mirror of the FB side's diode against a half-unit sink makes x,
* an inverter and a NOR with PD make OV. In weak and moderate inversion ID/gm ~ n kT/q, so the
* threshold and hysteresis were estimated nearly PTAT, about 0.85x at -40 C and 1.15x at 85 C
* of the value at 27 C (sizing tables: gm/ID 21.4 / 18.4 / 16.5 at slow_cold / tt / fast_hot at
* the pair's current density), and free of VDD and of the bias current's spread to first order.
* `ovc` reads threshold 2.22 / 1.94 / 2.27% and hysteresis 1.26 / 1.22 / 0.85% at tt /
* slow_cold / fast_hot: the threshold rises with temperature less than estimated and the
* hysteresis falls at fast_hot, and alpha was sized from those runs (2 (ID/gm) ln 1.25 would be
* 2.5%). Early in the soft start (REFSS and FB below ~0.5 V, the pair starved) the keeper XMK
* has set the latch to its OV-low state before the pair conducts; in PD NBIAS is clamped, MPD
* holds x low and the NOR holds OV low.
.subckt kp_ovc VDD VSS NBIAS PD FB REFSS OV
* input pair, nfet_01v8_lvt L = 2: M1 (FB) 6 fingers of 2.5/2, M2 (REFSS) 8 fingers, drawn as a
* one-row common centroid of two-finger units BABABAB. 30 and 40 um^2: sigma = 5.456 mV um x
* sqrt(1/30 + 1/40) = 1.3 mV at FB, 0.15% of VOUT (budget 0.5%). At ~3 uA a side (0.15-0.2
* uA/um) gm/ID ~ 20 (tables, tt): ID/gm ~ 50 mV, offset 50 mV x ln(4/3) = 14 mV (1.6%), the
* middle of the hysteresis band (1.5-1.6% in `ovc`). 40 mismatch samples: threshold sigma
* 0.19 / 0.20 / 0.19% of VOUT at tt / slow_cold / fast_hot
XM1 d1 FB s VSS sky130_fd_pr__nfet_01v8_lvt w=15 l=2 ad=2.55 as=2.55 pd=21.0 ps=21.0
XM2 d2 REFSS s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=3.4 as=3.4 pd=28.0 ps=28.0
* tail: one unit of the bias diode's 4/2, ~6 uA at tt
XMT s NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* start-up keeper: ~1% of the tail unit (0.42/20 against 4/2, ~60 nA) always drawn from d2, so
* that once NBIAS is up and before the pair conducts (REFSS and FB near 0 early in the soft
* start) M4 and M6 hold d1 high: the latch starts in the OV-low state. It raises both
* thresholds by about (60 nA / 3 uA) x 50 mV = 1 mV (0.1%; `ovc` read 0.12% at tt)
XMK d2 NBIAS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* load, pfet_01v8_lvt L = 2 (strong inversion at 1.5-3 uA/um, gm/ID ~ 7: its mismatch counts
* at 7/20 of its V_T at the input): diodes M3 (d1), M4 (d2) 2/2; cross-coupled M5 (gate d1,
* drain d2), M6 (gate d2, drain d1) 2.5/2, alpha = 1.25, sized from `ovc` runs (1.1 gave 0.30%
* of hysteresis at tt, 1.2 gave 0.57% at fast_hot; 1.25 gives 0.85-1.26%); each its own instance
XM3 d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4 d2 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM5 d2 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM6 d1 d2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
* second stage: M7 mirrors M3 twice (two fingers of 2/2): with d1 low it passes 2 x i1, 6 uA
* or more past the trip, against M8's ~3 uA, so x rises; with d1 high (M3 off) it is off and
* x is low. M8: nfet_01v8_lvt 1/1, about half the 4/2 unit, small so that NBIAS rising at PD's
* fall couples little charge into x (a 4/4 lifted x to 0.85 V for a few ns)
XM7 x d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=0.68 as=1.16 pd=4.68 ps=8.58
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
