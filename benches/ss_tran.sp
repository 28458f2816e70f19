* ss_tran: soft-start ramp, its end and its currents
* kp_ss from {vdd} through 1 ohm and 2 nH (an ammeter at its own VDD pin), REF 0.9 V through
* 1 kohm (ammeter at the pin); PD high for 1 us, then low (release); SSDONE rises at 13 us, about
* when kp_seq raises it (12.9 us). REFSS loads kp_core through an ammeter; VOUT follows
* (11/3) REFSS, as a loop that tracks the ramp would hold it, so FB tracks REFSS and the network's
* currents are those of the wake-up (INM preset to REF in PD, then C_f charged at the ramp's
* slope). A second copy, ramp done, gives S_ss's resistance. Prints:
*   ss_pedestal_v       REFSS 0.1-0.15 us after release: the pedestal (3/4 REF by kp_ss's MIM ratio)
*   ss_slope_v_per_us   REFSS's slope between 80% and 95% of REF (the ramp above the pedestal)
*   ss_ramp_us          release (PD falling) to REFSS within 1% of REF
*   ss_over_mv          REFSS's highest value before SSDONE, less REF
*   ss_step_mv          REFSS 0.5-1 us after SSDONE less REFSS over the 0.5 us before it
*   ss_ipd_na           kp_ss's supply current in PD (0.2-0.9 us)
*   ss_irun_ua          kp_ss's supply current while ramping (2-12 us)
*   ss_idone_na         kp_ss's supply current after SSDONE (14-16 us)
*   ss_iload_in_ua, ss_iload_out_ua   the largest current from kp_core into REFSS and out of it
*                       in the ramp (1-12 us)
*   ron_kohm            REF to REFSS through S_ss at 10 uA (second copy)
*   iref_pd_na, refss_pd_mv   REF's current (kp_ss and kp_core's preset) and REFSS, in PD
*   iref_done_na        REF's current after SSDONE (14-16 us), S_ss closed: kp_core's network
*                       still settling after the ramp, and leakage into REFSS
.include ../spice/kp_ss.spice

* supply, and kp_ss's own ammeter
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 2n
vmss vdd vddss 0

* REF, ammeter at the pin
vref refs 0 0.9
rref refs refi 1k
vmref refi ref 0

* PD high for 1 us, then low; SSDONE rises at 13 us; both through 100 ohm, 1 ns edges
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100
vssd ssds 0 pwl(0 0 13u 0 13.001u {vdd})
rssd ssds ssdone 100

x1 vddss 0 pd ssdone ref refss kp_ss

* load: kp_core sharing PD, through an ammeter at REFSS; VOUT = (11/3) REFSS; GATE loaded as by
* the pass gate (~1 pF)
.include ../spice/kp_core.spice
.include ../spice/kp_bias.spice
.include ../spice/kp_ea.spice
.include ../spice/kp_div.spice
.include ../spice/kp_ovc.spice
vmload refss refssc 0
bvout vout 0 v = 11/3*v(refss)
xcore vdd 0 pd pd ssdone ref refssc vout gate ov npre kp_core
cgate gate 0 1p

* X2: REF to REFSS after the ramp, PD low, SSDONE high, 10 uA drawn from REFSS
vref2 ref2 0 0.9
vpd2 pd2 0 0
vssd2 ssd2s 0 {vdd}
rssd2 ssd2s ssd2 100
x2 vdd 0 pd2 ssd2 ref2 refss2 kp_ss
iron refss2 0 10u

.save v(refss2)
.save v(refss) v(pd) v(ssdone) i(vmref) i(vmss) i(vmload)

.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
tran 2n 16u
meas tran iref_pd avg i(vmref) from=0.2u to=0.9u
meas tran refss_pd avg v(refss) from=0.2u to=0.9u
meas tran ped avg v(refss) from=1.1u to=1.15u
meas tran t80 when v(refss)=0.72 rise=1
meas tran t95 when v(refss)=0.855 rise=1
meas tran t99 when v(refss)=0.891 rise=1
meas tran vmax max v(refss) from=1u to=12.99u
meas tran vpre avg v(refss) from=12.5u to=13u
meas tran vpost avg v(refss) from=13.5u to=14u
meas tran ipd avg i(vmss) from=0.2u to=0.9u
meas tran irun avg i(vmss) from=2u to=12u
meas tran idone avg i(vmss) from=14u to=16u
meas tran irefd avg i(vmref) from=14u to=16u
meas tran ildmin min i(vmload) from=1u to=12u
meas tran ildmax max i(vmload) from=1u to=12u
meas tran vdrop avg v(refss2) from=14u to=16u
let ss_slope_v_per_us = 0.135/(t95 - t80)/1e6
let ss_pedestal_v = ped
let ss_ramp_us = (t99 - 1.0e-6)*1e6
let ss_over_mv = (vmax - 0.9)*1e3
let ss_step_mv = (vpost - vpre)*1e3
let ss_ipd_na = ipd*1e9
let ss_irun_ua = irun*1e6
let ss_idone_na = idone*1e9
let ss_iload_in_ua = -ildmin*1e6
let ss_iload_out_ua = ildmax*1e6
let ron_kohm = (0.9 - vdrop)/10e-6/1e3
let iref_pd_na = iref_pd*1e9
let iref_done_na = irefd*1e9
let refss_pd_mv = refss_pd*1e3
echo "ss_slope_v_per_us = $&ss_slope_v_per_us"
echo "ss_pedestal_v = $&ss_pedestal_v"
echo "ss_ramp_us = $&ss_ramp_us"
echo "ss_over_mv = $&ss_over_mv"
echo "ss_step_mv = $&ss_step_mv"
echo "ss_ipd_na = $&ss_ipd_na"
echo "ss_irun_ua = $&ss_irun_ua"
echo "ss_idone_na = $&ss_idone_na"
echo "ss_iload_in_ua = $&ss_iload_in_ua"
echo "ss_iload_out_ua = $&ss_iload_out_ua"
echo "ron_kohm = $&ron_kohm"
echo "iref_pd_na = $&iref_pd_na"
echo "iref_done_na = $&iref_done_na"
echo "refss_pd_mv = $&refss_pd_mv"
.endc
.end
