* agree_top: the whole circuit started near regulation, then a REF step
* kragen_pump, every block as transistors (the drawn core extracted), with the bench conventions of
* `top`: supply through 1 ohm and 2 nH, REF through 1 kohm, CLK through 100 ohm, 100 pF and 50 uA.
* It starts with PD low and the state of regulation from .ic, so that it needs no wake-up: the
* sequencer's flops at the end of the count (sync1, run and SSDONE high, the count at zero), the
* clock gate's latch open, REFSS at REF (S_ss closed), VOUT, RAIL, GATE and INP (= FB) where the
* model's block runs put them at this corner, so that the op-amp's inputs agree with its output and
* it does not kick at the start (at A_0 ~ 500 an input 0.4 mV off moves the gate 0.2 V), C_f at
* INM - OUT and C_f' at INP - 0, the pump's nodes as the pump's block run has them. The model
* script sets the params vout0, vinp0, rail0, vg0, pump_a1 .. pump_b2, tstep and tstop ahead of
* this deck.
* VOUT's own value is read over the microsecond before the REF step; the difference between its two
* halves shows whether the start has decayed. Timeline:
*   0 - tstep       regulation; VOUT read over tstep - 1 us .. tstep
*   tstep           REF steps from 0.900 V to 0.909 V
*   tstep - tstop   the step; its final value is read over the last 1 us
* Writes agree_top.dat (VOUT, RAIL, GATE, SSDONE) for the model script, which measures them.

* supply and REF step
vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 pwl(0 0.9 {tstep} 0.9 {tstep + 1n} 0.909)
rref refs ref 1k
* CLK: as in `top` (20 MHz, 0/VDD, 1 ns edges, breakpoints 0.2 ns apart after each edge)
vclk clks 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
rclk clks clk 100
vpd pds 0 0
rpd pds pd 100

xdut vdd 0 ref clk pd vout kragen_pump_rtl_run
cload vout 0 100p
bload vout 0 i = 50u * tanh(v(vout)/0.05)

* the state of regulation
.ic v(vout)={vout0} v(xdut.rail)={rail0} v(xdut.gate)={vg0} v(xdut.refss)=0.9
+ v(xdut.xcore.xea_inm)=0.9 v(xdut.xcore.xea_nx)={vg0} v(xdut.xcore.xea_inp)={vinp0} v(xdut.xcore.xea_ny)=0
* the pump: at t = 0 CLK is low, so CKPUMP, P1 and P2 are high; its nodes as the model's pump run
* has them at the end of a clock-high half, at this rail
.ic v(xdut.xpump.a1)={pump_a1} v(xdut.xpump.b1)={pump_b1} v(xdut.xpump.mid)={pump_mid} v(xdut.xpump.a2)={pump_a2}
+ v(xdut.xpump.b2)={pump_b2}
* the clock-loss timer's capacitors empty, as a running clock keeps them (an operating point with
* CLK low and PD low would charge one to VDD and start the run with LOST high)
.ic v(xdut.xckd.ta)=0 v(xdut.xckd.tb)=0
* the sequencer: its RTL in Icarus (kragen_pump_rtl_run: the model script includes
* spice/kp_seq_rtl.spice), whose flops start at the end of the count (SSDONE and run high, PDI low)

.save v(vout) v(xdut.ssdone) v(xdut.rail) v(xdut.gate)
.csparam tstop={tstop}
.control
tran 1n $&tstop 0 2n
linearize
wrdata agree_top.dat v(vout) v(xdut.rail) v(xdut.gate) v(xdut.ssdone)
.endc
.end
