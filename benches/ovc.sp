* ovc: the over-voltage comparator kp_ovc on its own
* kp_ovc biased by a kp_bias (NBIAS from its diode, PD shared), on its own supply so that its
* current is read alone; its VOUT port (its own sense string, tap FBS) driven by a VOUT source
* through an ammeter; REFSS from 0.9 V through 2 kohm; OV loaded by 5 fF (a sky130_fd_sc_hd
* dfrtp_1 D input, about 2 fF, and its wire). VDD through 1 ohm and 2 nH, PD through 100 ohm,
* 1 ns edges. Thresholds are read on (3/11) VOUT, so they hold the string's ratio error too.
* Timeline:
*   0-2.5 us    PD high, REFSS 0.9 V, VOUT 5% high (above the threshold): OV must stay low
*   2.5-8.5 us  PD low; REFSS and (3/11) VOUT ramped 0 -> 0.5 V together, the latter 2% above:
*               OV low
*   8.5-12 us   REFSS to 0.9 V, VOUT to 3.30 V (regulation); currents read 11-12 us
*   12-14 us    VOUT to 2% low, so that the rising threshold is found from below even when it
*               sits at or under regulation
*   14-34 us    VOUT ramped -2% -> +4% (0.3%/us): rising threshold
*   34-54 us    VOUT ramped +4% -> -1%: falling threshold
* A second run (mode 1: PD low, REFSS 0.9 V): VOUT 1% low for 1 us, then 1% below the rising
* threshold that the first run measured, and at 2 us a step (1 ns) to 4% above it: delay to
* OV = VDD/2.
* A third run (mode 2: PD low, REFSS 0.9 V, VOUT 3.30 V, FBS = REFSS as in regulation): AC from
* VOUT, the tap's gain against the string's ratio, |FBS/VOUT| / (3/11) - 1 in %, 1 kHz-10 MHz.
* A fourth (mode 3: PD low, REFSS 0.9 V): VOUT ramped 0 -> 3.30 V in 5 us, held 5 us.
* Prints ovc_thr_pct (((3/11) VOUT/REFSS - 1) 100 where OV rises), ovc_hyst_pct (rising minus
* falling, % of REFSS), ovc_delay_ns, ovc_iq_ua (VDD), ovc_pd_low_v and ovc_low_cm_v (the
* largest |OV| while PD is high, and during the low common-mode ramp), ovc_sense_err_pct (FBS
* against (3/11) VOUT at the operating point, % of VOUT) and ovc_sense_ua (the string's current
* from VOUT at regulation); ovc_sense_10k_pct, _100k, _1m, _10m (the tap's AC gain error at
* those frequencies, signed), ovc_sense_ac_pct (its largest magnitude over 1 kHz-10 MHz) and
* ovc_sense_ramp_pct (the largest |FBS - (3/11) VOUT| over the ramp and the 5 us after it, % of
* 3.30 V).
.include ../spice/kp_ovc.spice
.include ../spice/kp_bias.spice

.param vreg=3.3 thr=0.02 vlo={vreg*(1+thr-0.01)} vhi={vreg*(1+thr+0.04)} mode=0

* supplies: the comparator's own (ammeter) and the bias branch's
vsup vsrc 0 {vdd}
rsup vsrc vl 1
lsup vl vdd 2n
vsupc vdd vddc 0
vpdr pdr 0 pwl(0 {vdd} 2.5u {vdd} 2.501u 0)
bpd pds 0 v = {mode} > 0.5 ? 0 : v(pdr)
rpd pds pd 100

xb vdd 0 pd nbias kp_bias
xovc vddc 0 nbias pd voutc refss ov kp_ovc
cov ov 0 5f

* REFSS: 0.9 V, 0 during the low common-mode ramp, through 2 kohm
vrefr refr 0 pwl(0 0.9 2.3u 0.9 2.301u 0 2.5u 0 8.5u 0.5 9.5u 0.9)
brefs refs 0 v = {mode} > 0.5 ? 0.9 : v(refr)
rrefss refs refss 2k

* VOUT, into the comparator's string through an ammeter
vvr vr 0 pwl(0 {vreg*1.05} 2.3u {vreg*1.05} 2.301u 0 2.5u 0 8.5u {0.5*1.02*11/3}
+ 9.5u {vreg} 12u {vreg} 12.5u {vreg*0.98} 14u {vreg*0.98} 34u {vreg*1.04} 54u {vreg*0.99})
vvs vs 0 pwl(0 {vreg*0.99} 1u {vreg*0.99} 1.5u {vlo} 2u {vlo} 2.001u {vhi})
vvramp vramp 0 pwl(0 0 5u {vreg})
bvout vout 0 v = {mode} > 2.5 ? v(vramp) : {mode} > 1.5 ? {vreg} : {mode} > 0.5 ? v(vs) : v(vr)
* the ammeter, and VOUT's AC drive (voutc = -1 in AC)
vsns vout voutc dc 0 ac 1

* references for the measures: (3/11) VOUT, VDD/2 at the comparator, |OV|
bfb fb 0 v=3/11*v(vout)
bhalf half 0 v=v(vddc)/2
bovabs ovabs 0 v=abs(v(ov))

.save v(ov) v(fb) v(refss) v(vout) v(voutc) v(half) v(ovabs) i(vsupc) i(vsns) v(pd) v(xovc.fbs)
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
* the sense's DC error: the operating point at t = 0 (VOUT 5% high, PD high)
op
let ovc_sense_err_pct = (v(xovc.fbs)/v(fb) - 1)*100
echo "ovc_sense_err_pct = $&ovc_sense_err_pct"
tran 10n 54u
meas tran ovpd max v(ovabs) from=10n to=2.4u
meas tran ovlow max v(ovabs) from=2.5u to=8.5u
meas tran iq avg i(vsupc) from=11u to=12u
meas tran isns avg i(vsns) from=11u to=12u
meas tran fb_r find v(fb) when v(ov)=v(half) rise=1 from=14u to=34u
meas tran ref_r find v(refss) when v(ov)=v(half) rise=1 from=14u to=34u
meas tran fb_f find v(fb) when v(ov)=v(half) fall=1 from=34u to=54u
meas tran ref_f find v(refss) when v(ov)=v(half) fall=1 from=34u to=54u
let ovc_thr_pct = (fb_r/ref_r - 1)*100
let ovc_hyst_pct = (fb_r/ref_r - fb_f/ref_f)*100
let ovc_iq_ua = iq*1e6
let ovc_pd_low_v = ovpd
let ovc_low_cm_v = ovlow
let ovc_sense_ua = isns*1e6
echo "ovc_thr_pct = $&ovc_thr_pct"
echo "ovc_hyst_pct = $&ovc_hyst_pct"
echo "ovc_iq_ua = $&ovc_iq_ua"
echo "ovc_pd_low_v = $&ovc_pd_low_v"
echo "ovc_low_cm_v = $&ovc_low_cm_v"
echo "ovc_sense_ua = $&ovc_sense_ua"
* the step, from 1% below to 4% above the rising threshold just measured
let thr = ovc_thr_pct/100
alterparam thr = $&thr
alterparam mode = 1
reset
tran 0.2n 2.5u
meas tran t_ov when v(ov)=v(half) rise=1 from=2u
let ovc_delay_ns = (t_ov - 2.0005e-6)*1e9
echo "ovc_delay_ns = $&ovc_delay_ns"
* the tap's AC gain at regulation
alterparam mode = 2
reset
ac dec 50 1k 10meg
let sgain = (mag(v(xovc.fbs)/v(voutc))*11/3 - 1)*100
* 50 points a decade from 1 kHz: 10 kHz, 100 kHz, 1 MHz and 10 MHz are points 50, 100, 150, 200
let ovc_sense_10k_pct = sgain[50]
let ovc_sense_100k_pct = sgain[100]
let ovc_sense_1m_pct = sgain[150]
let ovc_sense_10m_pct = sgain[200]
echo "ovc_sense_10k_pct = $&ovc_sense_10k_pct"
echo "ovc_sense_100k_pct = $&ovc_sense_100k_pct"
echo "ovc_sense_1m_pct = $&ovc_sense_1m_pct"
echo "ovc_sense_10m_pct = $&ovc_sense_10m_pct"
let ovc_sense_ac_pct = vecmax(abs(sgain))
echo "ovc_sense_ac_pct = $&ovc_sense_ac_pct"
* the ramp, 0 -> 3.30 V in 5 us, and 5 us after it
alterparam mode = 3
reset
tran 5n 10u
let ovc_sense_ramp_pct = vecmax(abs(v(xovc.fbs) - v(fb)))/vecmax(v(vout))*100
echo "ovc_sense_ramp_pct = $&ovc_sense_ramp_pct"
.endc
.end
