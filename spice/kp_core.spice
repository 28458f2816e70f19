* kp_core: the drawn core
* Ports: VDD VSS PD REF REFSS VOUT GATE: bias branch, error amplifier in its type-II network and
* feedback divider. REF is added to the architecture's ports: in PD the amplifier's integrator
* preset takes its level from it (kp_ea).
.subckt kp_core VDD VSS PD REF REFSS VOUT GATE
XB VDD VSS PD NBIAS kp_bias
XEA VDD VSS NBIAS PD REF FB REFSS GATE kp_ea
XDIV VOUT FB VSS kp_div
.ends kp_core
