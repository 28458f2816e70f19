* kp_seq_rtl, kp_seq_rtl_run: the sequencer as its RTL, a drop-in for kp_seq in whole-circuit
* benches whose rows are not about the sequencer
* Ports as the generated kp_seq: VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI. rtl/kp_seq.sv runs in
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
*   - delay, CLK's edge to the output's edge (logic/cosim/kp_seq_cosim.sv): CKPUMP rising 0.40
*     and falling 0.35, SSDONE 0.60, PDI 0.70 (close to what the gate netlist's transistors give
*     at tt with kp_clkdrv on CKPUMP and kp_ss on SSDONE: see the comparison in doc/failures.md,
*     kp_seq: the RTL drop-in);
*   - ramp of the bridge, 0.08 ns 0-100%: the kit's dfrtp_1 Q and dlclkp_1 GCLK transitions near
*     no load (0.03-0.06 ns 20-80% in the tt Liberty) over 0.6;
*   - R_OUT 4.7 kohm: the slope of the same cells' delay against load in that Liberty
*     (dfrtp_1 Q 6.0 kohm rising, 3.7 falling; inv_1 similar), so the load adds its own R C.
* Not modelled: the cells' supply current (no VDD current is drawn), their leakage, glitches
* inside the logic, and the state of the clock gate's latch at t = 0 in kp_seq_rtl_run (CKPUMP is
* unknown, half VDD, until clk_n's first fall if CLK starts low).

.subckt kp_seq_rtl VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI
.model kp_seq_rtl_vlog d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/seq/kp_seq_rtl.vvp"]
Asim [cl pdl ovl lol] [ckd ssd pdid] kp_seq_rtl_vlog
XIO VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI cl pdl ovl lol ckd ssd pdid kp_seq_rtl_io
.ends kp_seq_rtl

.subckt kp_seq_rtl_run VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI
.model kp_seq_rtl_run_vlog d_cosim delay=1p simulation="ivlng" sim_args=["$ROOT/build/seq/kp_seq_rtl_run.vvp"]
Asim [cl pdl ovl lol] [ckd ssd pdid] kp_seq_rtl_run_vlog
XIO VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI cl pdl ovl lol ckd ssd pdid kp_seq_rtl_io
.ends kp_seq_rtl_run

* the bridges of both: analog pins to the digital nodes of d_cosim and back
.subckt kp_seq_rtl_io VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI cl pdl ovl lol ckd ssd pdid
* half of VDD, the inputs' threshold
BH half VSS V = 0.5*v(VDD, VSS)
.model kp_seq_rtl_in adc_bridge in_low=0 in_high=0 rise_delay=10p fall_delay=10p
AIN [%vd(CLK half) %vd(PD half) %vd(OV half) %vd(LOST half)] [cl pdl ovl lol] kp_seq_rtl_in
CCLK CLK VSS 2.4f
CPD PD VSS 4.7f
COV OV VSS 2.0f
CLOST LOST VSS 2.4f
* outputs 0/1 from the bridges (unknown: 0.5), times VDD's level, through R_OUT
.model kp_seq_rtl_out dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=80p t_fall=80p
AOUT [ckd ssd pdid] [cku ssu pdiu] kp_seq_rtl_out
BCK ckv VSS V = v(cku)*v(VDD, VSS)
BSS ssv VSS V = v(ssu)*v(VDD, VSS)
BPDI pdiv VSS V = v(pdiu)*v(VDD, VSS)
RCK ckv CKPUMP 4.7k
RSS ssv SSDONE 4.7k
RPDI pdiv PDI 4.7k
.ends kp_seq_rtl_io
