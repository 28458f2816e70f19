* pump_rout: pump output resistance
* Eight copies of the pair, one a rail value (a bench source each), sharing one clock source, each
* through its own 100 ohm; PD low. Load per copy: 100 pF and a 53 uA sink that collapses below
* 0.2 V; kp_pump's own bleed (about 12 uA at 3.3 V) adds to it. VOUT and MID start from .ic at
* 3 RAIL - 65 uA rout_guess and 2 RAIL - 65 uA rout_guess/2 (53 uA and the bleed);
* rout_guess, from VDD (4k at 1.8 V, 8k at 1.62 V, 3k at 1.98 V), leaves a small residue after
* 3 us of settling (several R_out x 130 pF). Averages over the last 20 periods (3.0-4.0 us).
* Prints vout_NNN (cycle average) a point; vout_drift_mv (last 10 periods less the 10 before,
* RAIL 1.25 V); rout_kohm at RAIL 1.25 V; rail_for_3v3_v (RAIL for an averaged 3.30 V, linear
* between points), irail_ua (rail current there, pump and clock driver) and dvout_drail (slope of
* VOUT against RAIL there: the pump's small-signal gain in the loop, 3 for an ideal x3 pump) and
* bleed_ua (the bleed's current there, read in its last unit's body).
.include ../spice/kp_clkdrv.spice
.include ../spice/kp_pump.spice
.param rout_guess={vdd < 1.7 ? 8k : (vdd > 1.9 ? 3k : 4k)}
* clock: 20 MHz, 50 %, 0/VDD, 1 ns edges
vck cks 0 pulse(0 {vdd} 10n 1n 1n 24n 50n)
vpd pd 0 0

* point 0: RAIL 1.10
vrail0 rail0 0 1.10
rck0 cks ck0 100
xdrv0 rail0 0 ck0 p1_0 p1b_0 p2_0 p2b_0 kp_clkdrv
xdut0 rail0 0 pd p1_0 p1b_0 p2_0 p2b_0 vout0 kp_pump
cl0 vout0 0 100p
bl0 vout0 0 i = 53u*min(max(v(vout0)/0.2, 0), 1)
.ic v(vout0)={3.30-65u*rout_guess} v(xdut0.mid)={2.20-65u*rout_guess/2}

* point 1: RAIL 1.15
vrail1 rail1 0 1.15
rck1 cks ck1 100
xdrv1 rail1 0 ck1 p1_1 p1b_1 p2_1 p2b_1 kp_clkdrv
xdut1 rail1 0 pd p1_1 p1b_1 p2_1 p2b_1 vout1 kp_pump
cl1 vout1 0 100p
bl1 vout1 0 i = 53u*min(max(v(vout1)/0.2, 0), 1)
.ic v(vout1)={3.45-65u*rout_guess} v(xdut1.mid)={2.30-65u*rout_guess/2}

* point 2: RAIL 1.20
vrail2 rail2 0 1.20
rck2 cks ck2 100
xdrv2 rail2 0 ck2 p1_2 p1b_2 p2_2 p2b_2 kp_clkdrv
xdut2 rail2 0 pd p1_2 p1b_2 p2_2 p2b_2 vout2 kp_pump
cl2 vout2 0 100p
bl2 vout2 0 i = 53u*min(max(v(vout2)/0.2, 0), 1)
.ic v(vout2)={3.60-65u*rout_guess} v(xdut2.mid)={2.40-65u*rout_guess/2}

* point 3: RAIL 1.25
vrail3 rail3 0 1.25
rck3 cks ck3 100
xdrv3 rail3 0 ck3 p1_3 p1b_3 p2_3 p2b_3 kp_clkdrv
xdut3 rail3 0 pd p1_3 p1b_3 p2_3 p2b_3 vout3 kp_pump
cl3 vout3 0 100p
bl3 vout3 0 i = 53u*min(max(v(vout3)/0.2, 0), 1)
.ic v(vout3)={3.75-65u*rout_guess} v(xdut3.mid)={2.50-65u*rout_guess/2}

* point 4: RAIL 1.30
vrail4 rail4 0 1.30
rck4 cks ck4 100
xdrv4 rail4 0 ck4 p1_4 p1b_4 p2_4 p2b_4 kp_clkdrv
xdut4 rail4 0 pd p1_4 p1b_4 p2_4 p2b_4 vout4 kp_pump
cl4 vout4 0 100p
bl4 vout4 0 i = 53u*min(max(v(vout4)/0.2, 0), 1)
.ic v(vout4)={3.90-65u*rout_guess} v(xdut4.mid)={2.60-65u*rout_guess/2}

* point 5: RAIL 1.35
vrail5 rail5 0 1.35
rck5 cks ck5 100
xdrv5 rail5 0 ck5 p1_5 p1b_5 p2_5 p2b_5 kp_clkdrv
xdut5 rail5 0 pd p1_5 p1b_5 p2_5 p2b_5 vout5 kp_pump
cl5 vout5 0 100p
bl5 vout5 0 i = 53u*min(max(v(vout5)/0.2, 0), 1)
.ic v(vout5)={4.05-65u*rout_guess} v(xdut5.mid)={2.70-65u*rout_guess/2}

* point 6: RAIL 1.40
vrail6 rail6 0 1.40
rck6 cks ck6 100
xdrv6 rail6 0 ck6 p1_6 p1b_6 p2_6 p2b_6 kp_clkdrv
xdut6 rail6 0 pd p1_6 p1b_6 p2_6 p2b_6 vout6 kp_pump
cl6 vout6 0 100p
bl6 vout6 0 i = 53u*min(max(v(vout6)/0.2, 0), 1)
.ic v(vout6)={4.20-65u*rout_guess} v(xdut6.mid)={2.80-65u*rout_guess/2}

* point 7: RAIL 1.45
vrail7 rail7 0 1.45
rck7 cks ck7 100
xdrv7 rail7 0 ck7 p1_7 p1b_7 p2_7 p2b_7 kp_clkdrv
xdut7 rail7 0 pd p1_7 p1b_7 p2_7 p2b_7 vout7 kp_pump
cl7 vout7 0 100p
bl7 vout7 0 i = 53u*min(max(v(vout7)/0.2, 0), 1)
.ic v(vout7)={4.35-65u*rout_guess} v(xdut7.mid)={2.90-65u*rout_guess/2}

.save v(vout0) i(vrail0) v(vout1) i(vrail1) v(vout2) i(vrail2) v(vout3) i(vrail3) v(vout4) i(vrail4) v(vout5) i(vrail5) v(vout6) i(vrail6) v(vout7) i(vrail7)
.save @r.xdut0.xrbl3.rbody[i] @r.xdut1.xrbl3.rbody[i] @r.xdut2.xrbl3.rbody[i] @r.xdut3.xrbl3.rbody[i] @r.xdut4.xrbl3.rbody[i] @r.xdut5.xrbl3.rbody[i] @r.xdut6.xrbl3.rbody[i] @r.xdut7.xrbl3.rbody[i]
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
* analysis inside .control: a .tran line beside the block would run twice
tran 0.2n 4u 0 0.5n
let rails = vector(8)
let vo = vector(8)
let ir = vector(8)
let ib = vector(8)
meas tran vout_110 avg v(vout0) from=3u to=4u
meas tran irail_110 avg i(vrail0) from=3u to=4u
let rails[0] = 1.10
let vo[0] = vout_110
let ir[0] = -irail_110
meas tran ibl_110 avg @r.xdut0.xrbl3.rbody[i] from=3u to=4u
let ib[0] = ibl_110
echo vout_110 = $&vout_110
meas tran vout_115 avg v(vout1) from=3u to=4u
meas tran irail_115 avg i(vrail1) from=3u to=4u
let rails[1] = 1.15
let vo[1] = vout_115
let ir[1] = -irail_115
meas tran ibl_115 avg @r.xdut1.xrbl3.rbody[i] from=3u to=4u
let ib[1] = ibl_115
echo vout_115 = $&vout_115
meas tran vout_120 avg v(vout2) from=3u to=4u
meas tran irail_120 avg i(vrail2) from=3u to=4u
let rails[2] = 1.20
let vo[2] = vout_120
let ir[2] = -irail_120
meas tran ibl_120 avg @r.xdut2.xrbl3.rbody[i] from=3u to=4u
let ib[2] = ibl_120
echo vout_120 = $&vout_120
meas tran vout_125 avg v(vout3) from=3u to=4u
meas tran irail_125 avg i(vrail3) from=3u to=4u
let rails[3] = 1.25
let vo[3] = vout_125
let ir[3] = -irail_125
meas tran ibl_125 avg @r.xdut3.xrbl3.rbody[i] from=3u to=4u
let ib[3] = ibl_125
echo vout_125 = $&vout_125
meas tran vout_130 avg v(vout4) from=3u to=4u
meas tran irail_130 avg i(vrail4) from=3u to=4u
let rails[4] = 1.30
let vo[4] = vout_130
let ir[4] = -irail_130
meas tran ibl_130 avg @r.xdut4.xrbl3.rbody[i] from=3u to=4u
let ib[4] = ibl_130
echo vout_130 = $&vout_130
meas tran vout_135 avg v(vout5) from=3u to=4u
meas tran irail_135 avg i(vrail5) from=3u to=4u
let rails[5] = 1.35
let vo[5] = vout_135
let ir[5] = -irail_135
meas tran ibl_135 avg @r.xdut5.xrbl3.rbody[i] from=3u to=4u
let ib[5] = ibl_135
echo vout_135 = $&vout_135
meas tran vout_140 avg v(vout6) from=3u to=4u
meas tran irail_140 avg i(vrail6) from=3u to=4u
let rails[6] = 1.40
let vo[6] = vout_140
let ir[6] = -irail_140
meas tran ibl_140 avg @r.xdut6.xrbl3.rbody[i] from=3u to=4u
let ib[6] = ibl_140
echo vout_140 = $&vout_140
meas tran vout_145 avg v(vout7) from=3u to=4u
meas tran irail_145 avg i(vrail7) from=3u to=4u
let rails[7] = 1.45
let vo[7] = vout_145
let ir[7] = -irail_145
meas tran ibl_145 avg @r.xdut7.xrbl3.rbody[i] from=3u to=4u
let ib[7] = ibl_145
echo vout_145 = $&vout_145
meas tran va125 avg v(vout3) from=3.0u to=3.5u
meas tran vb125 avg v(vout3) from=3.5u to=4.0u
let drift = (vb125 - va125)*1000
echo vout_drift_mv = $&drift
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
        let gx = (vo[k+1] - vo[k])/(rails[k+1] - rails[k])
        let bx = abs(ib[k] + fr*(ib[k+1] - ib[k]))*1e6
        let found = 1
      end
    end
  end
  let k = k + 1
end
if found = 1
  echo rail_for_3v3_v = $&rx
  echo irail_ua = $&ix
  echo dvout_drail = $&gx
  echo bleed_ua = $&bx
else
  echo no crossing of 3.30 V between RAIL = 1.10 and 1.45 V: rail_for_3v3_v not printed
end
.endc
.end
