* events: one run at 50 uA through the states that wound the loop up (design review C1 to C3)
* kragen_pump with every analog block as transistors (the drawn core extracted) and the sequencer
* as its RTL in Icarus (d_cosim: no row here is about the sequencer's transistors). Bench
* conventions of `top`. Timeline (the post script takes the same times):
*   0 - 0.5 us        PD high, CLK low
*   0.5 us            PD falls with no clock (C2)
*   4.53 us           CLK starts: first rising edge at 4.5505 us; SSDONE at 17.4 us
*   19 us             load 50 -> 0 uA over 10 ns (C3), judged against 18-19 us
*   29.5 us           load 0 -> 50 uA; 14 us for VOUT to settle (10.15 us at slow_cold, the
*                     longest), so that the clock stops from regulation
*   43.53 - 46.53 us  CLK held low for 3 us (C1), first edge after it at 46.5505 us
*   65.03 - 75.03 us  CLK held low for 10 us, first edge after it at 75.0505 us
*   93.55 us          end
* Each clock gap's recovery window is 18.5 us: the restart reruns the soft start, whose end
* (SSDONE, 13.4 us after the first edge) steps REFSS by a few mV, so VOUT's slope is judged
* 4-5 us after it
* The clock's enable moves only while the clock is low (26-50 ns of each period), so it cuts no
* pulse. Writes bounded.dat (VOUT) and soa.dat (the safe operating area's nodes).
* One run in place of several started from regulation through .ic: the late clock's wake-up (C2)
* brings the circuit to regulation in 19 us, and each case after it starts from the state that the
* one before left; a start through .ic needs about 10 us to settle (`agree` waits that
* long: model/bench.py), so three such runs would cost more than this one's wake-up.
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
* chgtol 0.1 pC, as in `wake`, whose no-load case at fast_hot set it (failures log, "CI's CPU:
* the charge tolerance")
.option chgtol=1e-13
.control
tran 1n 93.55u 0 2n
linearize
wrdata bounded.dat v(vout)
wrdata soa.dat v(vdd) v(vout) v(xdut.rail) v(xdut.gate) v(xdut.xpass.ns) v(xdut.pdi) v(xdut.p1)
+ v(xdut.p1b) v(xdut.p2) v(xdut.p2b) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xpump.a2) v(xdut.xpump.b2) v(xdut.xcore.fb)
+ v(xdut.xcore.xovc_fbs) v(xdut.hold)
.endc
.end
