* wake: light-load wake-up, 1 us power-down, second wake-up
* whole circuit, core extracted, sequencer RTL (d_cosim)
* timeline (the post script's arguments):
*   0.5 us   PD falls
*   19-21 us regulation read (window 20.5 us)
*   21-22 us PD high
*   22 us    PD falls again (no load only)
*   36 us    end (21 us with a load)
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

* the load: 100 pF and iload, collapsing below 0.2 V
.param iload=0
.csparam tstop={iload > 0 ? 21u : 36u}
cload vout 0 100p
bload vout 0 i = {iload} * tanh(v(vout)/0.05)

* soa_nodes: the order of benches/post/soa.py's NODES
.save v(vout) v(vdd) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1) v(xdut.p1b)
+ v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid) v(xdut.xpump.a2)
+ v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
* chgtol 0.1 pC: ~20% fewer points; 1 pC moved the no-load case (failures log, "CI's CPU:
* the charge tolerance")
.option chgtol=1e-13
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n $&tstop 0 2n
linearize
wrdata bounded.dat v(vout)
wrdata soa.dat v(vdd) v(vout) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1)
+ v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
.endc
.end
