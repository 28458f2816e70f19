* top: the whole kragen-pump circuit through power-down, wake-up, regulation, a 9 mV REF step,
* power-down from regulation with the load removed, and a second wake-up from that state.
* Bench conventions (architecture: Pins of the macro): VDD from {vdd} through 1 ohm and 2 nH; REF
* through 1 kohm; CLK and PD through 100 ohm with 1 ns edges; VOUT loaded by 100 pF and a 50 uA sink
* that collapses below 0.2 V (so that PD can hold VOUT at ground).
* Timeline (the post script benches/post/top.py takes the same times as arguments):
*   0 - 1 us      PD high
*   1 us          PD falls: wake-up; regulation measured over 21 - 25 us
*   25 us         REF steps from 0.900 V to 0.909 V
*   35 us         PD rises from regulation and the 50 uA load is removed
*   40 us         PD falls again: the second wake-up, from what power-down left
*   60 us         end
.include ../spice/kragen_pump.spice

vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 pwl(0 0.9 25u 0.9 25.001u 0.909)
rref refs ref 1k
vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 35u 0 35.001u {vdd} 40u {vdd} 40.001u 0)
rpd pds pd 100

xdut vdd 0 ref clk pd vout kragen_pump

* the load: 100 pF, and 50 uA that collapses below 0.2 V; removed at 35 us over 10 ns
cload vout 0 100p
vlen len 0 pwl(0 1 35u 1 35.01u 0)
bload vout 0 i = 50u * v(len) * tanh(v(vout)/0.05)

.save v(vout) i(vsup) v(xdut.rail) v(xdut.gate) v(xdut.refss) v(xdut.ckpump) v(xdut.ssdone)
+ v(xdut.xcore.xea.nx) v(xdut.xcore.xea.inm) v(xdut.xcore.xea.inp) v(xdut.xcore.fb)
.tran 1n 60u 0 2n
.meas tran vcf_release_v find par('v(xdut.xcore.xea.inm)-v(xdut.xcore.xea.nx)') at=1u
.meas tran vgate_release_v find v(xdut.gate) at=1u
.control
run
linearize v(vout) i(vsup) v(xdut.rail) v(xdut.gate)
wrdata top.dat v(vout) i(vsup)
wrdata top_nodes.dat v(xdut.rail) v(xdut.gate)
.endc
.end
