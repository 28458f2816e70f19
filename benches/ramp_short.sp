* ramp_short: a fast supply ramp, then the shortest power-down, 50 uA
* whole circuit, core extracted, sequencer RTL (d_cosim), bench conventions of `wake`, but VDD's
* source steps 0 -> {vdd} over 100 ns with PD following it (the datasheet's power-up sequence) and
* CLK's high level following it too (a clock from the same supply). PD falls 1 us after VDD has
* arrived, while CLK is high: the shortest power-down that the datasheet allows, counted from
* VDD in range. The run starts from the operating point with every source at 0 V (no initial condition).
* timeline (the post script's arguments):
*   0 - 0.1 us       VDD's source 0 -> {vdd}; PD with it
*   1.1 us           PD falls
*   19.6 - 21.6 us   regulation read (the window, 20.5 us from PD's fall, longer than the 20 us row)
*   21.6 us          end
* Prints (besides bounded.py's figures) vcf_release_v, C_f's INM - nx as PD falls, the integrator's
* state at release.
.include ../spice/kragen_pump.spice
.include ../spice/kp_seq_rtl.spice

vsup vsrc 0 pwl(0 0 0.1u {vdd})
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 0.9
rref refs ref 1k
* CLK: 20 MHz, 0 to VDD's source, 1 ns edges, breakpoints as in `top`
vclk clkraw 0 pwl(0 0 0.5n 0.5 1n 1 1.2n 1 1.4n 1 1.6n 1 1.8n 1 2n 1 2.2n 1 2.4n 1 25n 1 25.5n 0.5
+ 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0 27.2n 0 27.4n 0 50n 0) r=0
bclk clks 0 v = v(clkraw) * v(vsrc)
rclk clks clk 100
* PD: VDD's source to 1.1 us, then 0 in 1 ns (CLK high over 1.1005-1.1255 us)
vpden pden 0 pwl(0 1 1.1u 1 1.101u 0)
bpd pds 0 v = v(pden) * v(vsrc)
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
tran 1n 21.6u 0 2n
meas tran inm_rel find v(xdut.xcore.xea_inm) at=1.1u
meas tran nx_rel find v(xdut.xcore.xea_nx) at=1.1u
let vcf_release_v = inm_rel - nx_rel
echo "vcf_release_v = $&vcf_release_v"
linearize
wrdata bounded.dat v(vout)
wrdata soa.dat v(vdd) v(vout) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1)
+ v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
.endc
.end
