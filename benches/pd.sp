* pd: supply current of the whole kragen-pump circuit while PD is high, from a transient.
* PD is high from the start with CLK running (20 MHz through 100 ohm, 1 ns edges), VOUT loaded as in
* use (100 pF and the 50 uA sink that collapses below 0.2 V); the current is averaged over whole
* clock periods from 3 to 5 us, after the power-down state has settled.
* Beside it (design review R4): the pass branch's current, from a second kp_pass in the same
* power-down state (PD high, GATE at VDD as the amplifier holds it, RAIL on its own pull-down), fed
* from its own copy of the supply so that its current can be read alone.
.include ../spice/kragen_pump.spice

vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vref refs 0 0.9
rref refs ref 1k
vclk clks 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclk clks clk 100
vpd pds 0 {vdd}
rpd pds pd 100
xdut vdd 0 ref clk pd vout kragen_pump
cload vout 0 100p
bload vout 0 i = 50u * tanh(v(vout)/0.05)

* the pass branch alone, in the same state
vsup2 vdd2 0 {vdd}
xpass vdd2 0 pd vdd2 rail2 kp_pass

.save i(vsup) i(vsup2) v(vout) v(xdut.rail) v(xdut.gate)
.tran 1n 5u
.meas tran isup_avg avg i(vsup) from=3u to=5u
.meas tran ipass_avg avg i(vsup2) from=3u to=5u
.meas tran ipd_ua param='-isup_avg*1e6'
.meas tran ipass_pd_na param='-ipass_avg*1e9'
.meas tran vout_pd_mv avg par('v(vout)*1e3') from=3u to=5u
.end
