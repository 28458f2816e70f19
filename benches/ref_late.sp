* ref_late: REF rising over 1 us after PD falls, 50 uA (design review C5, D5)
* kragen_pump with every analog block as transistors (the drawn core extracted) and the sequencer
* as its RTL in Icarus, as `wake`; bench conventions of `top` but REF, which is 0 V while PD is
* high and rises linearly to 0.900 V over the microsecond after PD falls (a reference that the
* user's chip enables with the macro). Timeline:
*   0 - 0.5 us     PD high, REF 0 V
*   0.5 - 1.5 us   PD low, REF rising 0 -> 0.900 V
*   20.5 us        end: 20 us after PD falls
* Prints ref_late_peak_v (VOUT's highest sample after PD falls), ref_late_vout_v (VOUT averaged
* over the last 0.5 us, ten clock periods, 19.5-20 us after PD falls) and vout_12us_v (12.2-12.6
* us, where the circuit before the release on the clock was 1.9% low: design review C5).
.include ../spice/kragen_pump.spice
.include ../spice/kp_seq_rtl.spice

vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 pwl(0 0 0.5u 0 1.5u 0.9)
rref refs ref 1k
* CLK: 20 MHz, 0/VDD, 1 ns edges, breakpoints as in `top`
vclk clks 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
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
* chgtol 0.1 pC, as in `wake`, whose no-load case at fast_hot set it (failures log, "CI's CPU:
* the charge tolerance")
.option chgtol=1e-13
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 20.5u 0 2n
meas tran vout_12us_v avg v(vout) from=12.2u to=12.6u
meas tran ref_late_peak_v max v(vout) from=0.5u to=20.5u
meas tran ref_late_vout_v avg v(vout) from=20u to=20.5u
linearize
wrdata bounded.dat v(vout)
wrdata soa.dat v(vdd) v(vout) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1)
+ v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
.endc
.end
