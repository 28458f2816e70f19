* kp_seq_rtl, kp_seq_rtl_run: the sequencer as its RTL, a drop-in for kp_seq in whole-circuit
* benches whose rows are not about the sequencer
* Ports as the generated kp_seq: VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD. rtl/kp_seq.sv runs in
* Icarus inside ngspice's d_cosim (simulation "ivlng"), compiled by `make seq-rtl` (part of `make
* build`) with the kit's functional cell models into build/seq/kp_seq_rtl.vvp; the deck must be
* run by signoff (which gives $ROOT, the project's root) or have ROOT replaced by hand.
* kp_seq_rtl starts with its flops unknown, as the transistors do (PD high clears them);
* kp_seq_rtl_run (build/seq/kp_seq_rtl_run.vvp) starts at t = 0 at the end of the soft-start count
* (run, SSDONE high, PDI low, counter stopped), for benches that start from regulation through .ic
* with PD low; otherwise the two are the same design (PD or LOST clears either).
*
* Inputs: each through an adc_bridge on its level against half of VDD, read at the VDD node (a
* behavioural source, no current), with 10 ps delay (XSPICE's default would be 1 ns), and loaded
* by the kit cells' input capacitance that it stands for (sky130_fd_sc_hd tt Liberty: CLK one
* nor2_1 input, 2.4 fF; PD two, 4.7 fF; OV a dfrtp_1 D, 2.0 fF; LOST one nor2_1 input, 2.4 fF).
* Outputs: each a dac_bridge at 0/1 scaled by VDD's level (so the levels are the cells' 0/VDD),
* then R_OUT to the pin. Times (ns) are at half the supply:
*   - delay, CLK's edge to the output's edge: the input's 1 kohm and 0.1 pF copy (below), the
*     bridge's 10 ps, d_cosim's own 0.25 ns (delay; at 1 ps its time steps ran backwards, see
*     doc/failures.md) and a delay of each output's own in logic/cosim/kp_seq_cosim.sv, set so
*     that the sum is what the gate netlist's transistors gave at tt in runs/seq_rtl (kp_clkdrv
*     on CKPUMP, kp_ss on SSDONE, four inv_1 on PDI; HOLD estimated from seq_ov, see the wrapper);
*   - ramp of the bridge, 0.10 ns rising and 0.16 ns falling 0-100%: with R_OUT into kp_clkdrv's
*     input these give CKPUMP about the 20-80% edges that the transistors gave there (0.08 and
*     0.13 ns; the kit's tt Liberty has dlclkp_1 GCLK at 0.11 / 0.06 ns into 10 fF);
*   - R_OUT 4.7 kohm: the slope of the same cells' delay against load in that Liberty
*     (dfrtp_1 Q 6.0 kohm rising, 3.7 falling; inv_1 similar), so the load adds its own R C.
* Not modelled: the cells' supply current (no VDD current is drawn), their leakage, glitches
* inside the logic, and the state of the clock gate's latch at t = 0 in kp_seq_rtl_run (CKPUMP is
* unknown, half VDD, until clk_n's first fall if CLK starts low).

.subckt kp_seq_rtl VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD
.model kp_seq_rtl_vlog d_cosim delay=0.25n simulation="ivlng" sim_args=["$ROOT/build/seq/kp_seq_rtl.vvp"]
Asim [cl pdl ovl lol] [ckd ssd pdid hod] kp_seq_rtl_vlog
XIO VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD cl pdl ovl lol ckd ssd pdid hod kp_seq_rtl_io
.ends kp_seq_rtl

.subckt kp_seq_rtl_run VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD
.model kp_seq_rtl_run_vlog d_cosim delay=0.25n simulation="ivlng" sim_args=["$ROOT/build/seq/kp_seq_rtl_run.vvp"]
Asim [cl pdl ovl lol] [ckd ssd pdid hod] kp_seq_rtl_run_vlog
XIO VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD cl pdl ovl lol ckd ssd pdid hod kp_seq_rtl_io
.ends kp_seq_rtl_run

* the bridges of both: analog pins to the digital nodes of d_cosim and back
.subckt kp_seq_rtl_io VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD cl pdl ovl lol ckd ssd pdid hod
* half of VDD, the inputs' threshold
BH half VSS V = 0.5*v(VDD, VSS)
* each input copied (no load) into 1 kohm and 0.1 pF: the bridge sees a crossing only at the end
* of the analog step that makes it, so a 1 ns edge taken in one step would be read up to 0.5 ns
* late; this 0.1 ns lag makes the solver take short steps through each edge (and is part of
* the delays below)
BCI ci VSS V = v(CLK, VSS)
BPI pi VSS V = v(PD, VSS)
BOI oi VSS V = v(OV, VSS)
BLI li VSS V = v(LOST, VSS)
RCI ci cf 1k
RPI pi pf 1k
ROI oi of 1k
RLI li lf 1k
CCF cf VSS 0.1p
CPF pf VSS 0.1p
COF of VSS 0.1p
CLF lf VSS 0.1p
.model kp_seq_rtl_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
AIN [%vd(cf half) %vd(pf half) %vd(of half) %vd(lf half)] [cl pdl ovl lol] kp_seq_rtl_in
CCLK CLK VSS 2.4f
CPD PD VSS 4.7f
COV OV VSS 2.0f
CLOST LOST VSS 2.4f
* outputs 0/1 from the bridges (unknown: 0.5), times VDD's level, through R_OUT
.model kp_seq_rtl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=100p t_fall=160p
AOUT [ckd ssd pdid hod] [cku ssu pdiu hou] kp_seq_rtl_out
BCK ckv VSS V = v(cku)*v(VDD, VSS)
BSS ssv VSS V = v(ssu)*v(VDD, VSS)
* PDI is also held high by PD itself (a ramp over 30-70% of VDD on the pin): PD clears run, so
* PD high means PDI high, and this changes nothing in the logic, but it gives PDI its level at
* the operating point from which a run starts, where the bridges' outputs are still 0. Without
* it a run started with PD high from PDI low: the analog blocks' operating point was the running
* one and the integrator's preset, which takes microseconds, was left undone at the first release
* (a 24% wake-up overshoot at no load, 2.2% with the sequencer's transistors: failures log)
BPDI pdiv VSS V = max(v(pdiu), min(1, max(0, (v(PD, VSS)/max(v(VDD, VSS), 0.1) - 0.3)/0.4)))*v(VDD, VSS)
* HOLD likewise (PD high means HOLD high)
BHO hov VSS V = max(v(hou), min(1, max(0, (v(PD, VSS)/max(v(VDD, VSS), 0.1) - 0.3)/0.4)))*v(VDD, VSS)
RCK ckv CKPUMP 4.7k
RSS ssv SSDONE 4.7k
RPDI pdiv PDI 4.7k
RHO hov HOLD 4.7k
.ends kp_seq_rtl_io
