* offset: op-amp input offset
* kp_core with REF = REFSS = 0.900 V, GATE loading a kp_pass (RAIL held at 1.2 V). VOUT is swept
* over 3.30 V +-1% in 1 mV steps (0.27 mV at FB, about 170 mV at the gate; the smooth crossing is
* interpolated) to where GATE is at its regulating level, the gate at which a second kp_pass
* carries 0.25 mA (3 x 53 uA into the pump plus its losses, `top` at tt), found from a 10 mV sweep. At DC INM = REFSS and
* INP = FB, so the offset is FB - REFSS there (the op-amp's finite gain adds the same few uV to
* every sample). One mismatch sample a run. Prints vos_mv and vout_cross_v (the VOUT that
* regulates, divider included).
.include ../spice/kp_core.spice
.include ../spice/kp_pass.spice

* supply, REF, VOUT source, the core and its pass load
vsup vdd 0 {vdd}
vpd pd 0 0
vref ref 0 0.9
vvout vout 0 3.3
xcore vdd 0 pd ref ref vout gate ov kp_core
xpass vdd 0 pd gate rail kp_pass
vrail rail 0 1.2

* regulating gate level: a second pass device, gate swept
vgr gr 0 1.0
xpref vdd 0 pd gr railr kp_pass
vrailr railr 0 1.2

* rshunt 1 Tohm (pA here): a DC path for kp_ea's replica string, which floats while PD is
* low, so the operating point does not wander
.option rshunt=1e12
.control
dc vgr 0.3 1.8 10m
let irail = i(vrailr)
meas dc vg_reg when irail=0.25m
set vgreg = "$&vg_reg"
dc vvout 3.27 3.33 1m
meas dc vout_cross_v when v(gate)=$vgreg
meas dc fb_cross find v(xcore.fb) when v(gate)=$vgreg
let vos_mv = (fb_cross - 0.9)*1e3
print vos_mv vout_cross_v
.endc
.end
