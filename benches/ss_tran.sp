* ss_tran: soft-start ramp and bypass
* kp_ss from {vdd} through 1 ohm and 2 nH, REF 0.9 V through 1 kohm (ammeter at the pin); PD high
* for 1 us, then low; SSDONE rises at 13 us. REFSS loads kp_core (VOUT held at 3.30 V). A second
* copy, ramp done, gives the gates' resistance. Prints tau_us (PD falling to REFSS at 63% of REF),
* ron_kohm (REF to REFSS, input gate and S_ss in series, at 10 uA), iref_pd_na and refss_pd_mv
* (REF's current and REFSS over 0.2-0.9 us, in PD); measures refss_final_v at 20 us.
.include ../spice/kp_ss.spice

* supply
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 2n

* REF, ammeter at the pin
vref refs 0 0.9
rref refs refi 1k
vmref refi ref 0

* PD high for 1 us, then low; SSDONE rises at 13 us; both through 100 ohm, 1 ns edges
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100
vssd ssds 0 pwl(0 0 13u 0 13.001u {vdd})
rssd ssds ssdone 100

x1 vdd 0 pd ssdone ref refss kp_ss

* load: kp_core sharing PD, VOUT held at 3.30 V (FB at 0.900 V), GATE loaded as by the pass
* gate (~1 pF). With VOUT held the loop is open: the output rails and C_f charges through R_in
* and R_ss for tens of us, so REFSS sits below REF until SSDONE; the step SSDONE makes in the
* closed loop is read in bench `top`
.include ../spice/kp_core.spice
.include ../spice/kp_bias.spice
.include ../spice/kp_ea.spice
.include ../spice/kp_div.spice
.include ../spice/kp_ovc.spice
vout vout 0 3.3
xcore vdd 0 pd ref refss vout gate ov kp_core
cgate gate 0 1p

* X2: REF to REFSS after the ramp, PD low, SSDONE high, 10 uA drawn from REFSS
vref2 ref2 0 0.9
vpd2 pd2 0 0
vssd2 ssd2s 0 {vdd}
rssd2 ssd2s ssd2 100
x2 vdd 0 pd2 ssd2 ref2 refss2 kp_ss
iron refss2 0 10u

.save v(refss2)
.save v(refss) v(pd) v(ssdone) i(vmref)

.control
tran 2n 20u
meas tran iref_pd avg i(vmref) from=0.2u to=0.9u
meas tran refss_pd avg v(refss) from=0.2u to=0.9u
meas tran t63 when v(refss)=0.5688 rise=1
meas tran refss_final_v find v(refss) at=19.99u
meas tran vdrop avg v(refss2) from=15u to=20u
let ron_kohm = (0.9 - vdrop)/10e-6/1e3
echo "ron_kohm = $&ron_kohm"
let tau_us = (t63 - 1.0e-6)*1e6
let iref_pd_na = iref_pd*1e9
let refss_pd_mv = refss_pd*1e3
echo "tau_us = $&tau_us"
echo "iref_pd_na = $&iref_pd_na"
echo "refss_pd_mv = $&refss_pd_mv"
.endc
.end
