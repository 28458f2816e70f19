ss_tran: kp_ss ramp after PD falls, bypass at SSDONE, REF current and REFSS in PD
.include ../spice/kp_ss.spice

* supply: {vdd} through 1 ohm and 2 nH
vsup vsrc 0 {vdd}
rsup vsrc vsl 1
lsup vsl vdd 2n

* reference: 0.9 V through 1 kohm; ammeter at the pin
vref refs 0 0.9
rref refs refi 1k
vmref refi ref 0

* PD high for 1 us, then low; SSDONE rises at 13 us; both through 100 ohm, 1 ns edges
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd pds pd 100
vssd ssds 0 pwl(0 0 13u 0 13.001u {vdd})
rssd ssds ssdone 100

x1 vdd 0 pd ssdone ref refss kp_ss

* load: the error amplifier's network, R_in with C_f behind it
rload refss nl 50k
cload nl 0 50p

* X2: on-resistance REF to REFSS after the ramp (input gate and S_ss in series), PD low,
* SSDONE high, 0.9 V at REF, 10 uA drawn from REFSS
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
meas tran v_before find v(refss) at=12.99u
meas tran v_after find v(refss) at=13.5u
meas tran vdrop avg v(refss2) from=15u to=20u
let ron_kohm = (0.9 - vdrop)/10e-6/1e3
echo "ron_kohm = $&ron_kohm"
let tau_us = (t63 - 1.0e-6)*1e6
let step_at_ssdone_mv = (v_after - v_before)*1e3
let iref_pd_na = iref_pd*1e9
let refss_pd_mv = refss_pd*1e3
echo "tau_us = $&tau_us"
echo "step_at_ssdone_mv = $&step_at_ssdone_mv"
echo "iref_pd_na = $&iref_pd_na"
echo "refss_pd_mv = $&refss_pd_mv"
.endc
.end
