* kp_core: the drawn core (bias, error amplifier and network, divider, over-voltage comparator)
* REF: the integrator preset's level; OV: kp_ovc's output; HOLD: kp_ea's R_in switches
.subckt kp_core VDD VSS PD HOLD REF REFSS VOUT GATE OV
XB VDD VSS PD NBIAS kp_bias
XEA VDD VSS NBIAS PD HOLD REF FB REFSS GATE kp_ea
XDIV VOUT FB VSS kp_div
XOVC VDD VSS NBIAS PD VOUT REFSS OV kp_ovc
.ends kp_core
