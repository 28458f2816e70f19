* offset: op-amp input offset
* kp_core with REF = REFSS = 0.900 V, GATE loading a kp_pass (RAIL held at 1.2 V), in one operating
* point with two servos:
*  - the regulating gate level GR: a second kp_pass, its gate driven so that it carries 0.25 mA
*    (3 x 53 uA into the pump plus its losses, `top` at tt): GR = 1.3 V + 1e6 V/A (I - 0.25 mA), so
*    I sits within (GR - 1.3 V)/1e6, under 0.5 uA over the corners (GR 0.87-1.67 V), of 0.25 mA;
*  - VOUT driven from the core's GATE: VOUT = 3.3 V - 50 mV tanh(2000 (GATE - GR)), the sense of the
*    pass device and pump (a lower gate raises VOUT), 100 V/V at the centre: with the gate's 170 V/V
*    to VOUT a loop gain of about 1.7e4, so GATE sits within a fraction of a mV of GR, which moves
*    VOUT by about a microvolt: VOUT is the VOUT that regulates. The tanh holds VOUT within 50 mV
*    of 3.3 V, where the amplifier's input is small and its output monotonic in it; an unbounded
*    servo let one slow_cold sample settle at a second solution (VOUT 2.03 V, the input 345 mV
*    off, where the saturated amplifier's output came back to GR).
* At DC INM = REFSS and INP = FB, so the offset is FB - REFSS there (the op-amp's finite gain adds
* the same few uV to every sample). One mismatch sample a run. Prints vos_mv, vout_cross_v (the VOUT
* that regulates, divider included), and vg_reg_v, irail_ma and gate_err_mv, the servos' own
* figures, which no row reads.
* One operating point, where the earlier form of this bench swept GR (151 points) and VOUT (61
* points) and interpolated: under the simulator's HSPICE-compatible mode that the kit sets, each
* swept point of this core fell to gmin stepping, 14 s a run against about 2 s now (failures log,
* "CI's CPU").
.include ../spice/kp_core.spice
.include ../spice/kp_pass.spice

* supply, REF, the core and its pass load
vsup vdd 0 {vdd}
vpd pd 0 0
vref ref 0 0.9
xcore vdd 0 pd ref ref vout gate ov kp_core
xpass vdd 0 pd gate rail kp_pass
vrail rail 0 1.2

* the regulating gate level: a second pass device held at 0.25 mA
bgr gr 0 v = 1.3 + 1e6*(i(vrailr) - 0.25m)
xpref vdd 0 pd gr railr kp_pass
vrailr railr 0 1.2

* VOUT from the core's gate
evout vout 0 vol = '3.3 - 0.05*tanh(2000*(v(gate) - v(gr)))'

* rshunt 1 Tohm (pA here): a DC path for kp_ea's replica string, which floats while PD is
* low, so the operating point does not wander
.option rshunt=1e12
.control
op
let vos_mv = (v(xcore.fb) - 0.9)*1e3
let vout_cross_v = v(vout)
let vg_reg_v = v(gr)
let irail_ma = i(vrailr)*1e3
let gate_err_mv = (v(gate) - v(gr))*1e3
print vos_mv vout_cross_v vg_reg_v irail_ma gate_err_mv
.endc
.end
