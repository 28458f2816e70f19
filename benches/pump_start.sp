* pump_start: pump start from VOUT = 0
* The switches take their gate drive from the pump's own nodes, so the pump has a start-up of its
* own: eight copies of the pair, one a rail value (a bench source each), PD high for the first
* 0.5 us (VOUT held at 0 V as after power-down; MID where the operating point puts it), then low.
* One clock source (20 MHz, 0/VDD, 1 ns edges), 100 ohm a copy; load per copy 100 pF and a 53 uA
* sink that collapses below 0.2 V. Prints vout_NNN, the averaged VOUT over 5.5-6.0 us at RAIL
* N.NN V, and start_rail_v, the lowest rail at which VOUT has passed 2.5 V by 6 us (99 if none).
.include ../spice/kp_clkdrv.spice
.include ../spice/kp_pump.spice
vck cks 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vpds pds 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rpd pds pd 100

* point 0: RAIL 0.95
vrail0 rail0 0 0.95
rck0 cks ck0 100
xdrv0 rail0 0 ck0 p1_0 p1b_0 p2_0 p2b_0 kp_clkdrv
xdut0 rail0 0 pd p1_0 p1b_0 p2_0 p2b_0 vout0 kp_pump
cl0 vout0 0 100p
bl0 vout0 0 i = 53u*min(max(v(vout0)/0.2, 0), 1)

* point 1: RAIL 1.00
vrail1 rail1 0 1.00
rck1 cks ck1 100
xdrv1 rail1 0 ck1 p1_1 p1b_1 p2_1 p2b_1 kp_clkdrv
xdut1 rail1 0 pd p1_1 p1b_1 p2_1 p2b_1 vout1 kp_pump
cl1 vout1 0 100p
bl1 vout1 0 i = 53u*min(max(v(vout1)/0.2, 0), 1)

* point 2: RAIL 1.05
vrail2 rail2 0 1.05
rck2 cks ck2 100
xdrv2 rail2 0 ck2 p1_2 p1b_2 p2_2 p2b_2 kp_clkdrv
xdut2 rail2 0 pd p1_2 p1b_2 p2_2 p2b_2 vout2 kp_pump
cl2 vout2 0 100p
bl2 vout2 0 i = 53u*min(max(v(vout2)/0.2, 0), 1)

* point 3: RAIL 1.10
vrail3 rail3 0 1.10
rck3 cks ck3 100
xdrv3 rail3 0 ck3 p1_3 p1b_3 p2_3 p2b_3 kp_clkdrv
xdut3 rail3 0 pd p1_3 p1b_3 p2_3 p2b_3 vout3 kp_pump
cl3 vout3 0 100p
bl3 vout3 0 i = 53u*min(max(v(vout3)/0.2, 0), 1)

* point 4: RAIL 1.15
vrail4 rail4 0 1.15
rck4 cks ck4 100
xdrv4 rail4 0 ck4 p1_4 p1b_4 p2_4 p2b_4 kp_clkdrv
xdut4 rail4 0 pd p1_4 p1b_4 p2_4 p2b_4 vout4 kp_pump
cl4 vout4 0 100p
bl4 vout4 0 i = 53u*min(max(v(vout4)/0.2, 0), 1)

* point 5: RAIL 1.20
vrail5 rail5 0 1.20
rck5 cks ck5 100
xdrv5 rail5 0 ck5 p1_5 p1b_5 p2_5 p2b_5 kp_clkdrv
xdut5 rail5 0 pd p1_5 p1b_5 p2_5 p2b_5 vout5 kp_pump
cl5 vout5 0 100p
bl5 vout5 0 i = 53u*min(max(v(vout5)/0.2, 0), 1)

* point 6: RAIL 1.25
vrail6 rail6 0 1.25
rck6 cks ck6 100
xdrv6 rail6 0 ck6 p1_6 p1b_6 p2_6 p2b_6 kp_clkdrv
xdut6 rail6 0 pd p1_6 p1b_6 p2_6 p2b_6 vout6 kp_pump
cl6 vout6 0 100p
bl6 vout6 0 i = 53u*min(max(v(vout6)/0.2, 0), 1)

* point 7: RAIL 1.30
vrail7 rail7 0 1.30
rck7 cks ck7 100
xdrv7 rail7 0 ck7 p1_7 p1b_7 p2_7 p2b_7 kp_clkdrv
xdut7 rail7 0 pd p1_7 p1b_7 p2_7 p2b_7 vout7 kp_pump
cl7 vout7 0 100p
bl7 vout7 0 i = 53u*min(max(v(vout7)/0.2, 0), 1)

.save v(vout0) v(vout1) v(vout2) v(vout3) v(vout4) v(vout5) v(vout6) v(vout7)
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 0.2n 6u 0 0.5n
let start = 99
meas tran vout_130 avg v(vout7) from=5.5u to=6u
echo vout_130 = $&vout_130
if vout_130 > 2.5
  let start = 1.30
end
meas tran vout_125 avg v(vout6) from=5.5u to=6u
echo vout_125 = $&vout_125
if vout_125 > 2.5
  let start = 1.25
end
meas tran vout_120 avg v(vout5) from=5.5u to=6u
echo vout_120 = $&vout_120
if vout_120 > 2.5
  let start = 1.20
end
meas tran vout_115 avg v(vout4) from=5.5u to=6u
echo vout_115 = $&vout_115
if vout_115 > 2.5
  let start = 1.15
end
meas tran vout_110 avg v(vout3) from=5.5u to=6u
echo vout_110 = $&vout_110
if vout_110 > 2.5
  let start = 1.10
end
meas tran vout_105 avg v(vout2) from=5.5u to=6u
echo vout_105 = $&vout_105
if vout_105 > 2.5
  let start = 1.05
end
meas tran vout_100 avg v(vout1) from=5.5u to=6u
echo vout_100 = $&vout_100
if vout_100 > 2.5
  let start = 1.00
end
meas tran vout_095 avg v(vout0) from=5.5u to=6u
echo vout_095 = $&vout_095
if vout_095 > 2.5
  let start = 0.95
end
echo start_rail_v = $&start
.endc
.end
