* ovc: the over-voltage comparator kp_ovc on its own
* kp_ovc biased by a kp_bias (NBIAS from its diode, PD shared), on its own supply so that its
* current is read alone; FB from the divider kp_div driven by a VOUT source (its Thevenin
* 218 kohm with C_bot 9.6 pF to VSS, and C_top, which makes FB follow VOUT at every frequency
* as in the circuit); REFSS from 0.9 V through 2 kohm; OV loaded by 5 fF (a sky130_fd_sc_hd
* dfrtp_1 D input, about 2 fF, and its wire). VDD through 1 ohm and 2 nH, PD through 100 ohm,
* 1 ns edges. Timeline:
*   0-2.5 us    PD high, REFSS 0.9 V, VOUT 5% high (FB above the threshold): OV must stay low
*   2.5-8.5 us  PD low; REFSS and FB ramped 0 -> 0.5 V together, FB 2% above REFSS: OV low
*   8.5-12 us   REFSS to 0.9 V, VOUT to 3.30 V (FB = REFSS: regulation); current read 11-12 us
*   12-32 us    VOUT ramped 0% -> +4% (0.2%/us): rising threshold
*   32-52 us    VOUT ramped +4% -> -1%: falling threshold
* A second run (mode 1: PD low, REFSS 0.9 V): VOUT 1% low for 1 us, then 1% below the rising
* threshold that the first run measured, and at 2 us a step (1 ns) to 4% above it: delay to
* OV = VDD/2.
* Prints ovc_thr_pct ((FB/REFSS - 1) 100 where OV rises), ovc_hyst_pct (rising minus falling,
* % of REFSS), ovc_delay_ns, ovc_iq_ua, ovc_pd_low_v and ovc_low_cm_v (the largest |OV| while PD
* is high, and during the low common-mode ramp).
.include ../spice/kp_ovc.spice
.include ../spice/kp_bias.spice
.include ../spice/kp_div.spice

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
xovc vddc 0 nbias pd fb refss ov kp_ovc
cov ov 0 5f

* REFSS: 0.9 V, 0 during the low common-mode ramp, through 2 kohm
vrefr refr 0 pwl(0 0.9 2.3u 0.9 2.301u 0 2.5u 0 8.5u 0.5 9.5u 0.9)
brefs refs 0 v = {mode} > 0.5 ? 0.9 : v(refr)
rrefss refs refss 2k

* VOUT into the divider: FB = (3/11) VOUT
vvr vr 0 pwl(0 {vreg*1.05} 2.3u {vreg*1.05} 2.301u 0 2.5u 0 8.5u {0.5*1.02*11/3}
+ 9.5u {vreg} 12u {vreg} 32u {vreg*1.04} 52u {vreg*0.99})
vvs vs 0 pwl(0 {vreg*0.99} 1u {vreg*0.99} 1.5u {vlo} 2u {vlo} 2.001u {vhi})
bvout vout 0 v = {mode} > 0.5 ? v(vs) : v(vr)
xdiv vout fb 0 kp_div

* references for the measures: VDD/2 at the comparator, |OV|
bhalf half 0 v=v(vddc)/2
bovabs ovabs 0 v=abs(v(ov))

.save v(ov) v(fb) v(refss) v(vout) v(half) v(ovabs) i(vsupc) v(pd)
.control
tran 10n 52u
meas tran ovpd max v(ovabs) from=10n to=2.4u
meas tran ovlow max v(ovabs) from=2.5u to=8.5u
meas tran iq avg i(vsupc) from=11u to=12u
meas tran fb_r find v(fb) when v(ov)=v(half) rise=1 from=12u to=32u
meas tran ref_r find v(refss) when v(ov)=v(half) rise=1 from=12u to=32u
meas tran fb_f find v(fb) when v(ov)=v(half) fall=1 from=32u to=52u
meas tran ref_f find v(refss) when v(ov)=v(half) fall=1 from=32u to=52u
let ovc_thr_pct = (fb_r/ref_r - 1)*100
let ovc_hyst_pct = (fb_r/ref_r - fb_f/ref_f)*100
let ovc_iq_ua = iq*1e6
let ovc_pd_low_v = ovpd
let ovc_low_cm_v = ovlow
echo "ovc_thr_pct = $&ovc_thr_pct"
echo "ovc_hyst_pct = $&ovc_hyst_pct"
echo "ovc_iq_ua = $&ovc_iq_ua"
echo "ovc_pd_low_v = $&ovc_pd_low_v"
echo "ovc_low_cm_v = $&ovc_low_cm_v"
* the step, from 1% below to 4% above the rising threshold just measured
let thr = ovc_thr_pct/100
alterparam thr = $&thr
alterparam mode = 1
reset
tran 0.2n 2.5u
meas tran t_ov when v(ov)=v(half) rise=1 from=2u
let ovc_delay_ns = (t_ov - 2.0005e-6)*1e9
echo "ovc_delay_ns = $&ovc_delay_ns"
.endc
.end
