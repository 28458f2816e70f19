* top: whole circuit, wake-up and REF step
* run by benches/top_run.py: kp_seq's transistors at tt, its RTL at the other corners
* timeline (the post script's arguments):
*   1 us      PD falls; SSDONE after 2 + 2^8 periods
*   15-19 us  regulation read
*   19 us     REF 0.900 -> 0.909 V
*   24-26 us  after the step
* prints ssdone_us, vcf_release_v, vcfp_release_v, vgate_release_v (design review R3), rail_v,
* gate_v, pass_vsd_v (R5); benches/post/top.py the rest
.include ../spice/kragen_pump.spice

* supply and REF step
vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 pwl(0 0.9 19u 0.9 19.001u 0.909)
rref refs ref 1k
* CLK: 20 MHz, 0/VDD, 1 ns edges (high 1-25 ns of each period), a repeating PWL whose corners are
* breakpoints: two on each edge and seven 0.2 ns apart over the 1.4 ns after it, while clk_n and
* the sequencer's flops switch. They hold the step to 0.2 ns there, so a flop's clock-to-output
* and the next flop's data never share a step.
vclk clks 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
rclk clks clk 100
* PD high for 1 us
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100

* the circuit
xdut vdd 0 ref clk pd vout kragen_pump

* the load: 100 pF and iload (50 uA; lighter in design review B4's runs), collapsing below
* 0.2 V
.param iload=50u
cload vout 0 100p
bload vout 0 i = {iload} * tanh(v(vout)/0.05)

* the drawn core's inner nets by their names in its extracted netlist (xea_nx is kp_ea's nx)
.save v(vout) i(vsup) v(vdd) v(pd) v(xdut.rail) v(xdut.gate) v(xdut.refss) v(xdut.ckpump)
+ v(xdut.ssdone) v(xdut.xcore.xea_nx) v(xdut.xcore.xea_ny) v(xdut.xcore.xea_inm)
+ v(xdut.xcore.xea_inp) v(xdut.xcore.fb) v(xdut.xpass.ns) v(xdut.p1) v(xdut.p2) v(xdut.xpump.a1)
+ v(xdut.xpump.b1) v(xdut.xpump.mid)
* largest step 2 ns (the clock's breakpoints set it at the edges); records on a 1 ns grid
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 26u 0 2n
meas tran vinm_release find v(xdut.xcore.xea_inm) at=1u
meas tran vnx_release find v(xdut.xcore.xea_nx) at=1u
meas tran vinp_release find v(xdut.xcore.xea_inp) at=1u
meas tran vny_release find v(xdut.xcore.xea_ny) at=1u
meas tran vgate_release_v find v(xdut.gate) at=1u
meas tran rail_v avg v(xdut.rail) from=15u to=19u
meas tran gate_v avg v(xdut.gate) from=15u to=19u
meas tran vns avg v(xdut.xpass.ns) from=15u to=19u
meas tran vddm avg v(vdd) from=0.2u to=0.9u
let half = vddm/2
meas tran t_pdf when v(pd)=half fall=1
meas tran t_ssd when v(xdut.ssdone)=half rise=1
let ssdone_us = (t_ssd - t_pdf)*1e6
let vcf_release_v = vinm_release - vnx_release
let vcfp_release_v = vinp_release - vny_release
let pass_vsd_v = vns - rail_v
echo "ssdone_us = $&ssdone_us"
echo "vcf_release_v = $&vcf_release_v"
echo "vcfp_release_v = $&vcfp_release_v"
echo "pass_vsd_v = $&pass_vsd_v"
* top.dat for the post script; top_nodes.dat, waveforms for design and the datasheet's plots
* (no figure uses them)
linearize
wrdata top_nodes.dat v(xdut.rail) v(xdut.gate) v(xdut.refss) v(xdut.ckpump) v(xdut.ssdone)
+ v(xdut.xcore.fb) v(xdut.p1) v(xdut.p2) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xcore.xea_inm) v(xdut.xcore.xea_inp) v(xdut.xcore.xea_nx) v(xdut.xcore.xea_ny)
wrdata top.dat v(vout) i(vsup)
.endc
.end
