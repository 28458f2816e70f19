* rewake: the wake-up after the shortest power-down from regulation, 50 uA
* whole circuit, core extracted, sequencer RTL (d_cosim), bench conventions of `wake`; the load
* stays on through the power-down. Both wake-ups are judged as `wake` judges the first: against
* the regulated VOUT before PD rises, each over a window of 20.5 us from PD's fall.
* timeline (the post script's arguments):
*   0.5 us           PD falls: first wake-up
*   19 - 21 us       regulation read
*   21 - 22 us       PD high, 1 us (the datasheet's shortest power-down)
*   22 us            PD falls: second wake-up
*   42.5 us          end
* Prints (besides bounded.py's figures) vcf_reg_v, C_f's INM - nx just before PD rises, and
* vcf2_release_v, the same as PD falls again: how far the power-down moved the integrator.
.include ../spice/kragen_pump.spice
.include ../spice/kp_seq_rtl.spice

vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 0.9
rref refs ref 1k
* CLK: 20 MHz, 0/VDD, 1 ns edges, breakpoints as in `top`
vclk clks 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 21u 0 21.001u {vdd} 22u {vdd} 22.001u 0)
rpd pds pd 100

xdut vdd 0 ref clk pd vout kragen_pump_rtl

* the load: 100 pF and 50 uA, collapsing below 0.2 V
cload vout 0 100p
bload vout 0 i = 50u * tanh(v(vout)/0.05)

* soa_nodes: the order of benches/post/soa.py's NODES
.save v(vout) v(vdd) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1) v(xdut.p1b)
+ v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid) v(xdut.xpump.a2)
+ v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
+ v(xdut.xcore.xea_inm) v(xdut.xcore.xea_nx)
* chgtol 0.1 pC, as `wake`
.option chgtol=1e-13
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 42.5u 0 2n
meas tran inm_reg find v(xdut.xcore.xea_inm) at=20.95u
meas tran nx_reg find v(xdut.xcore.xea_nx) at=20.95u
meas tran inm_rel find v(xdut.xcore.xea_inm) at=22u
meas tran nx_rel find v(xdut.xcore.xea_nx) at=22u
let vcf_reg_v = inm_reg - nx_reg
let vcf2_release_v = inm_rel - nx_rel
echo "vcf_reg_v = $&vcf_reg_v"
echo "vcf2_release_v = $&vcf2_release_v"
linearize
wrdata bounded.dat v(vout)
wrdata soa.dat v(vdd) v(vout) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1)
+ v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
.endc
.end
