* offset: op-amp input offset
* kp_core with REF = REFSS = 0.900 V, GATE loading a kp_pass (RAIL held at 1.2 V), VOUT a source.
* The regulating gate level GR: a second kp_pass, its gate held by a servo so that it carries
* 0.25 mA (3 x 53 uA into the pump plus its losses, `top` at tt): GR = 1.3 V + 1e6 V/A (I - 0.25 mA),
* so I sits within (GR - 1.3 V)/1e6, under 0.5 uA over the corners (GR 0.87-1.67 V), of 0.25 mA.
* VOUT is swept to where GATE passes GR: first over 3.30 V +-30 mV in 5 mV steps, then over +-4 mV
* of that crossing in 0.5 mV steps (0.14 mV at FB, about 85 mV at the gate; the smooth crossing
* is interpolated). At DC INM = REFSS and INP = FB, so the offset is FB - REFSS there (the
* op-amp's finite gain adds the same few uV to every sample). One mismatch sample a run. Prints
* vos_mv, vout_cross_v (the VOUT that regulates, divider included) and vg_reg_v.
* VOUT is a source at every point, not driven from the gate by a servo: under the kit's
* HSPICE-compatible mode each operating point of this core falls to gmin stepping from ngspice's
* own start, and with a VOUT servo one sample settled where no operating point is (failures log,
* "CI's CPU: the offset and model benches"). 30 swept points in place of the 151 + 61 of this
* bench's earlier form, which found GR by a sweep as well.
.include ../spice/kp_core.spice
.include ../spice/kp_pass.spice

* supply, REF, VOUT source, the core and its pass load
vsup vdd 0 {vdd}
vpd pd 0 0
vref ref 0 0.9
vvout vout 0 3.3
xcore vdd 0 pd pd vdd ref ref vout gate ov npre kp_core
xpass vdd 0 pd pd gate rail kp_pass
vrail rail 0 1.2

* the regulating gate level: a second pass device held at 0.25 mA
bgr gr 0 v = 1.3 + 1e6*(i(vrailr) - 0.25m)
xpref vdd 0 pd pd gr railr kp_pass
vrailr railr 0 1.2

* rshunt 1 Tohm (pA here): a DC path for kp_ea's replica string, which floats while PD is
* low, so the operating point does not wander
.option rshunt=1e12
.control
* one thread a run (ngspice here runs two unless told)
set num_threads=1
dc vvout 3.27 3.33 5m
meas dc vout_coarse when v(gate)=v(gr)
let lo = vout_coarse - 4m
let hi = vout_coarse + 4m
dc vvout $&lo $&hi 0.5m
meas dc vout_cross_v when v(gate)=v(gr)
meas dc fb_cross find v(xcore.fb) when v(gate)=v(gr)
meas dc vg_reg_v find v(gr) at=$&vout_cross_v
let vos_mv = (fb_cross - 0.9)*1e3
print vos_mv vout_cross_v vg_reg_v
.endc
.end
