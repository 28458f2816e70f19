* ramp_pd: supply ramp, PD high
* kragen_pump as in bench `top` (same bench conventions), VDD ramped from 0 to {vdd} over 0-5 us
* with PD following VDD, as the datasheet requires (design review B2); PD falls at 8 us and the
* macro must come up as from any power-down. Prints vout_ramp_max_v, VOUT's highest value over
* 0-8 us; vout_end_v, its average over 22-24 us; ssdone_end_v, SSDONE at the end; wake_us, PD
* falling to VOUT's last crossing of 99% of vout_end_v; wake_peak_pct, the highest VOUT after PD
* falls over vout_end_v (raw VOUT: the ripple adds about 0.03%).
.include ../spice/kragen_pump.spice

* supply ramp and REF
vsup vsrc 0 pwl(0 0 5u {vdd})
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 0.9
rref refs ref 1k
* CLK: 20 MHz, 0/VDD, 1 ns edges (high 1-25 ns of each period), a repeating PWL whose corners are
* breakpoints: two on each edge and seven 0.2 ns apart over the 1.4 ns after it, while clk_n and
* the sequencer's flops switch. They hold the step to 0.2 ns there, so a flop's clock-to-output
* and the next flop's data never share a step.
vclk clks 0 pwl(0 0 0.5n {0.5*vdd} 1n {vdd} 1.2n {vdd} 1.4n {vdd} 1.6n {vdd} 1.8n {vdd} 2n {vdd}
+ 2.2n {vdd} 2.4n {vdd} 25n {vdd} 25.5n {0.5*vdd} 26n 0 26.2n 0 26.4n 0 26.6n 0 26.8n 0 27n 0
+ 27.2n 0 27.4n 0 50n 0) r=0
rclk clks clk 100
* PD follows the supply through 8 us, then falls in 1 ns
bpds pds 0 v = v(vsrc) * (time < 8u ? 1 : max(0, 1 - (time - 8u)/1n))
rpd pds pd 100

* the circuit and its load
xdut vdd 0 ref clk pd vout kragen_pump
cload vout 0 100p
bload vout 0 i = 50u * tanh(v(vout)/0.05)

.save v(vout) v(vdd) v(pd) v(xdut.ssdone) v(xdut.gate) v(xdut.rail)
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 1n 24u 0 2n
meas tran vout_ramp_max_v max v(vout) from=0 to=8u
meas tran vout_end_v avg v(vout) from=22u to=24u
meas tran ssdone_end_v find v(xdut.ssdone) at=24u
meas tran vpk max v(vout) from=8u to=24u
let lo99 = 0.99*vout_end_v
meas tran t_lo when v(vout)=$&lo99 cross=last from=8u to=24u
let wake_us = (t_lo - 8u)*1e6
let wake_peak_pct = 100*(vpk/vout_end_v - 1)
echo "wake_us = $&wake_us"
echo "wake_peak_pct = $&wake_peak_pct"
.endc
.end
