* events: late clock, load steps, clock gaps, 50 uA
* whole circuit, core extracted, sequencer RTL (d_cosim)
* timeline (the post script's arguments):
*   0.5 us            PD falls, no clock
*   4.53 us           CLK starts (first edge 4.5505 us)
*   19 us             load 50 -> 0 uA
*   29.5 us           load 0 -> 50 uA
*   43.53-46.53 us    CLK held low, 3 us
*   65.03-75.03 us    CLK held low, 10 us
*   93.55 us          end
* gap windows 18.5 us: past the rerun soft start's end (SSDONE 13.4 us after the first edge)
* clock enable moves only while CLK is low: no cut pulse
.include ../spice/kragen_pump.spice
.include ../spice/kp_seq_rtl.spice

vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 0.9
rref refs ref 1k
* CLK: 20 MHz, 0/VDD, 1 ns edges, breakpoints as in `top`, times an enable
vclk clkraw 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
vclken clken 0 pwl(0 0 4.53u 0 4.531u 1 43.53u 1 43.531u 0 46.53u 0 46.531u 1 65.03u 1 65.031u 0
+ 75.03u 0 75.031u 1)
bclk clks 0 v = v(clkraw) * v(clken)
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pds pd 100

xdut vdd 0 ref clk pd vout kragen_pump_rtl

* the load: 100 pF, and 50 uA collapsing below 0.2 V, removed over 19-29.5 us
cload vout 0 100p
vlen len 0 pwl(0 1 19u 1 19.01u 0 29.5u 0 29.51u 1)
bload vout 0 i = 50u * v(len) * tanh(v(vout)/0.05)

* soa_nodes: the order of benches/post/soa.py's NODES
.save v(vout) v(vdd) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1) v(xdut.p1b)
+ v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid) v(xdut.xpump.a2)
+ v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
* chgtol 0.1 pC, as `wake`
.option chgtol=1e-13
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 93.55u 0 2n
linearize
wrdata bounded.dat v(vout)
wrdata soa.dat v(vdd) v(vout) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1)
+ v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
.endc
.end
