pump_rout: kp_clkdrv + kp_pump output resistance at 53 uA, RAIL swept 1.10-1.45 V
* Eight copies of the pair, one per rail value, in one transient (they share the clock source,
* each through its own 100 ohm). PD = 0. Load per copy: 100 pF and a 53 uA sink that collapses
* below 0.2 V. VOUT and MID start from .ic near their final values; averages are over the last
* 20 clock periods (3.0-4.0 us), a whole number of periods after 3 us of settling.
* Prints vout_RAIL (cycle average) per point, rout_kohm at RAIL = 1.25 V, rail_for_3v3_v (RAIL where
* the averaged VOUT is 3.30 V, linear between points) and irail_ua (mean rail current there).
.include ../spice/kp_clkdrv.spice
.include ../spice/kp_pump.spice
.param rout_guess=5k
* clock: 20 MHz, 50 %, 0/VDD, 1 ns edges, 100 ohm per copy
vck ck0 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vpd pd 0 0

* --- point 0: RAIL = 1.10 V
vrail0 rail0 0 1.1
rck0 ck0 ck0 100
xdrv0 rail0 0 ck0 p1_0 p1b_0 p2_0 p2b_0 kp_clkdrv
xdut0 rail0 0 pd p1_0 p1b_0 p2_0 p2b_0 vout0 kp_pump
cl0 vout0 0 100p
bl0 vout0 0 i = 53u*min(max(v(vout0)/0.2, 0), 1)
.ic v(vout0)=3.2999470000000004*{rout_guess} v(xdut0.mid)=2.1999470000000003*{rout_guess}/2

* --- point 1: RAIL = 1.15 V
vrail1 rail1 0 1.15
rck1 ck0 ck1 100
xdrv1 rail1 0 ck1 p1_1 p1b_1 p2_1 p2b_1 kp_clkdrv
xdut1 rail1 0 pd p1_1 p1b_1 p2_1 p2b_1 vout1 kp_pump
cl1 vout1 0 100p
bl1 vout1 0 i = 53u*min(max(v(vout1)/0.2, 0), 1)
.ic v(vout1)=3.449947*{rout_guess} v(xdut1.mid)=2.299947*{rout_guess}/2

* --- point 2: RAIL = 1.20 V
vrail2 rail2 0 1.2
rck2 ck0 ck2 100
xdrv2 rail2 0 ck2 p1_2 p1b_2 p2_2 p2b_2 kp_clkdrv
xdut2 rail2 0 pd p1_2 p1b_2 p2_2 p2b_2 vout2 kp_pump
cl2 vout2 0 100p
bl2 vout2 0 i = 53u*min(max(v(vout2)/0.2, 0), 1)
.ic v(vout2)=3.599947*{rout_guess} v(xdut2.mid)=2.399947*{rout_guess}/2

* --- point 3: RAIL = 1.25 V
vrail3 rail3 0 1.25
rck3 ck0 ck3 100
xdrv3 rail3 0 ck3 p1_3 p1b_3 p2_3 p2b_3 kp_clkdrv
xdut3 rail3 0 pd p1_3 p1b_3 p2_3 p2b_3 vout3 kp_pump
cl3 vout3 0 100p
bl3 vout3 0 i = 53u*min(max(v(vout3)/0.2, 0), 1)
.ic v(vout3)=3.749947*{rout_guess} v(xdut3.mid)=2.499947*{rout_guess}/2

* --- point 4: RAIL = 1.30 V
vrail4 rail4 0 1.3
rck4 ck0 ck4 100
xdrv4 rail4 0 ck4 p1_4 p1b_4 p2_4 p2b_4 kp_clkdrv
xdut4 rail4 0 pd p1_4 p1b_4 p2_4 p2b_4 vout4 kp_pump
cl4 vout4 0 100p
bl4 vout4 0 i = 53u*min(max(v(vout4)/0.2, 0), 1)
.ic v(vout4)=3.8999470000000005*{rout_guess} v(xdut4.mid)=2.5999470000000002*{rout_guess}/2

* --- point 5: RAIL = 1.35 V
vrail5 rail5 0 1.35
rck5 ck0 ck5 100
xdrv5 rail5 0 ck5 p1_5 p1b_5 p2_5 p2b_5 kp_clkdrv
xdut5 rail5 0 pd p1_5 p1b_5 p2_5 p2b_5 vout5 kp_pump
cl5 vout5 0 100p
bl5 vout5 0 i = 53u*min(max(v(vout5)/0.2, 0), 1)
.ic v(vout5)=4.049947*{rout_guess} v(xdut5.mid)=2.6999470000000003*{rout_guess}/2

* --- point 6: RAIL = 1.40 V
vrail6 rail6 0 1.4
rck6 ck0 ck6 100
xdrv6 rail6 0 ck6 p1_6 p1b_6 p2_6 p2b_6 kp_clkdrv
xdut6 rail6 0 pd p1_6 p1b_6 p2_6 p2b_6 vout6 kp_pump
cl6 vout6 0 100p
bl6 vout6 0 i = 53u*min(max(v(vout6)/0.2, 0), 1)
.ic v(vout6)=4.199946999999999*{rout_guess} v(xdut6.mid)=2.799947*{rout_guess}/2

* --- point 7: RAIL = 1.45 V
vrail7 rail7 0 1.45
rck7 ck0 ck7 100
xdrv7 rail7 0 ck7 p1_7 p1b_7 p2_7 p2b_7 kp_clkdrv
xdut7 rail7 0 pd p1_7 p1b_7 p2_7 p2b_7 vout7 kp_pump
cl7 vout7 0 100p
bl7 vout7 0 i = 53u*min(max(v(vout7)/0.2, 0), 1)
.ic v(vout7)=4.349946999999999*{rout_guess} v(xdut7.mid)=2.899947*{rout_guess}/2

.save v(vout0) i(vrail0) v(vout1) i(vrail1) v(vout2) i(vrail2) v(vout3) i(vrail3) v(vout4) i(vrail4) v(vout5) i(vrail5) v(vout6) i(vrail6) v(vout7) i(vrail7)
.tran 0.1n 4u 0 0.1n
.meas tran vout_110 avg v(vout0) from=3u to=4u
.meas tran irail_110 avg i(vrail0) from=3u to=4u
.meas tran vout_115 avg v(vout1) from=3u to=4u
.meas tran irail_115 avg i(vrail1) from=3u to=4u
.meas tran vout_120 avg v(vout2) from=3u to=4u
.meas tran irail_120 avg i(vrail2) from=3u to=4u
.meas tran vout_125 avg v(vout3) from=3u to=4u
.meas tran irail_125 avg i(vrail3) from=3u to=4u
.meas tran vout_130 avg v(vout4) from=3u to=4u
.meas tran irail_130 avg i(vrail4) from=3u to=4u
.meas tran vout_135 avg v(vout5) from=3u to=4u
.meas tran irail_135 avg i(vrail5) from=3u to=4u
.meas tran vout_140 avg v(vout6) from=3u to=4u
.meas tran irail_140 avg i(vrail6) from=3u to=4u
.meas tran vout_145 avg v(vout7) from=3u to=4u
.meas tran irail_145 avg i(vrail7) from=3u to=4u
.control
run
let rails = vector(8)
let vo = vector(8)
let ir = vector(8)
let rails[0] = 1.1
let vo[0] = vout_110
let ir[0] = -irail_110
echo vout_110 = $&vout_110
let rails[1] = 1.15
let vo[1] = vout_115
let ir[1] = -irail_115
echo vout_115 = $&vout_115
let rails[2] = 1.2
let vo[2] = vout_120
let ir[2] = -irail_120
echo vout_120 = $&vout_120
let rails[3] = 1.25
let vo[3] = vout_125
let ir[3] = -irail_125
echo vout_125 = $&vout_125
let rails[4] = 1.3
let vo[4] = vout_130
let ir[4] = -irail_130
echo vout_130 = $&vout_130
let rails[5] = 1.35
let vo[5] = vout_135
let ir[5] = -irail_135
echo vout_135 = $&vout_135
let rails[6] = 1.4
let vo[6] = vout_140
let ir[6] = -irail_140
echo vout_140 = $&vout_140
let rails[7] = 1.45
let vo[7] = vout_145
let ir[7] = -irail_145
echo vout_145 = $&vout_145
let rout = (3*1.25 - vout_125)/53e-6/1000
echo rout_kohm = $&rout
let found = 0
let k = 0
while k < 7
  if found = 0
    if vo[k] < 3.3
      if vo[k+1] >= 3.3
        let fr = (3.3 - vo[k])/(vo[k+1] - vo[k])
        let rx = rails[k] + fr*(rails[k+1] - rails[k])
        let ix = (ir[k] + fr*(ir[k+1] - ir[k]))*1e6
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  echo rail_for_3v3_v = $&rx
  echo irail_ua = $&ix
else
  echo no crossing of 3.30 V between RAIL = 1.10 and 1.45 V: rail_for_3v3_v not printed
end
.endc
.end
