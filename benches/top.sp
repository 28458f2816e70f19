* top: the whole kragen-pump circuit through power-down, wake-up, regulation, a 9 mV REF step,
* power-down from regulation with the load removed, and a second wake-up from that state.
* Bench conventions (architecture: Pins of the macro): VDD from {vdd} through 1 ohm and 2 nH; REF
* through 1 kohm; CLK and PD through 100 ohm with 1 ns edges; VOUT loaded by 100 pF and a 50 uA sink
* that collapses below 0.2 V (so that PD can hold VOUT at ground).
* Timeline (the post script benches/post/top.py takes the same times as arguments):
*   0 - 1 us      PD high
*   1 us          PD falls: wake-up; regulation measured over 18 - 22 us
*   22 us         REF steps from 0.900 V to 0.909 V
*   30 us         PD rises from regulation and the 50 uA load is removed
*   33 us         PD falls again and the 50 uA load returns: the second wake-up, from what
*                 power-down left
*   54 us         end (21 us after the second wake-up starts)
* Printed here (the rest by the post script): the integrator's voltage at PD release (design
* review R3: C_f's voltage INM - nx, and C_f''s INP - ny), the pass gate there, and over the
* regulation window the rail, the pass gate and the pass device's V_SD (design review R5: the
* op-amp's output margin is gate_v against the pass gate's range, the pass headroom pass_vsd_v).
.include ../spice/kragen_pump.spice

vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 pwl(0 0.9 22u 0.9 22.001u 0.909)
rref refs ref 1k
vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 30u 0 30.001u {vdd} 33u {vdd} 33.001u 0)
rpd pds pd 100

xdut vdd 0 ref clk pd vout kragen_pump

* the load: 100 pF, and 50 uA that collapses below 0.2 V; removed at 30 us and back at 33 us, over 10 ns
cload vout 0 100p
vlen len 0 pwl(0 1 30u 1 30.01u 0 33u 0 33.01u 1)
bload vout 0 i = 50u * v(len) * tanh(v(vout)/0.05)

.save v(vout) i(vsup) v(xdut.rail) v(xdut.gate) v(xdut.refss) v(xdut.ckpump) v(xdut.ssdone)
+ v(xdut.xcore.xea.nx) v(xdut.xcore.xea.ny) v(xdut.xcore.xea.inm) v(xdut.xcore.xea.inp)
+ v(xdut.xcore.fb) v(xdut.xpass.ns) v(xdut.p1) v(xdut.p2) v(xdut.xpump.a1) v(xdut.xpump.b1)
+ v(xdut.xpump.mid)
* tran below: output step 1 ns (the records, linearized), largest internal step 0.2 ns: the
* sequencer's flops need it. With 5 ns and with 1 ns the solver took steps of up to 0.35 ns across
* clk_n's edges, a flop's clock-to-output and the next flop's data then moved within one step, and
* the counter missed or repeated counts (docs/failures.md).
.control
tran 1n 54u 0 0.2n
meas tran vinm_release find v(xdut.xcore.xea.inm) at=1u
meas tran vnx_release find v(xdut.xcore.xea.nx) at=1u
meas tran vinp_release find v(xdut.xcore.xea.inp) at=1u
meas tran vny_release find v(xdut.xcore.xea.ny) at=1u
meas tran vgate_release_v find v(xdut.gate) at=1u
meas tran rail_v avg v(xdut.rail) from=18u to=22u
meas tran gate_v avg v(xdut.gate) from=18u to=22u
meas tran vns avg v(xdut.xpass.ns) from=18u to=22u
let vcf_release_v = vinm_release - vnx_release
let vcfp_release_v = vinp_release - vny_release
let pass_vsd_v = vns - rail_v
echo "vcf_release_v = $&vcf_release_v"
echo "vcfp_release_v = $&vcfp_release_v"
echo "pass_vsd_v = $&pass_vsd_v"
* every saved vector on the 1 ns grid (linearize with no vector takes them all); top.dat for the
* post script, top_nodes.dat the waveforms read at design time and plotted for the datasheet (not
* used by any figure)
linearize
wrdata top_nodes.dat v(xdut.rail) v(xdut.gate) v(xdut.refss) v(xdut.ckpump) v(xdut.ssdone)
+ v(xdut.xcore.fb) v(xdut.p1) v(xdut.p2) v(xdut.xpump.a1) v(xdut.xpump.b1) v(xdut.xpump.mid)
+ v(xdut.xcore.xea.inm) v(xdut.xcore.xea.inp) v(xdut.xcore.xea.nx) v(xdut.xcore.xea.ny)
wrdata top.dat v(vout) i(vsup)
.endc
.end
