* pd: power-down current
* kragen_pump with PD high from the start and CLK running (20 MHz through 100 ohm, 1 ns edges), VOUT
* loaded as in use (100 pF and a 50 uA sink that collapses below 0.2 V). Beside it (design review
* R4), a second kp_pass in the same PD state (GATE at VDD, RAIL on its own pull-down) on its own
* supply. Prints ipd_ua, the supply current averaged over 3-5 us (whole clock periods, PD state
* settled), ipass_pd_na, the pass branch's, and vout_pd_mv.
.include ../spice/kragen_pump.spice

* bench conventions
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

* the pass branch alone
vsup2 vdd2 0 {vdd}
xpass vdd2 0 pd pd vdd2 rail2 kp_pass

.save i(vsup) i(vsup2) v(vout) v(xdut.rail) v(xdut.gate)
.tran 1n 5u
.meas tran isup_avg avg i(vsup) from=3u to=5u
.meas tran ipass_avg avg i(vsup2) from=3u to=5u
.meas tran ipd_ua param='-isup_avg*1e6'
.meas tran ipass_pd_na param='-ipass_avg*1e9'
.meas tran vout_pd_mv avg par('v(vout)*1e3') from=3u to=5u
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
.endc
.end
