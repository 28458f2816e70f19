* kp_core: the drawn core (bias, error amplifier and network, divider, over-voltage comparator)
* REF: the integrator preset's level; OV: kp_ovc's output; HOLD: kp_ea's R_in switches;
* SSDONE: the soft start's end (kp_ea's anti-windup on OV acts only before it); npre: the
* integrator preset's level, which kp_boost drives for the first ~1 us of each power-down
.subckt kp_core VDD VSS PD HOLD SSDONE REF REFSS VOUT GATE OV npre
XB VDD VSS PD NBIAS kp_bias
XEA VDD VSS NBIAS PD HOLD SSDONE OV REF FB REFSS GATE npre kp_ea
XDIV VOUT FB VSS kp_div
XOVC VDD VSS NBIAS PD VOUT REFSS OV kp_ovc
.ends kp_core
