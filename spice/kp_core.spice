* kp_core: the drawn core of kragen-pump: bias branch, error amplifier and feedback divider.
* Ports: VDD VSS PD REF REFSS VOUT GATE.  REF is added to the architecture's ports: the error
* amplifier's integrator preset takes its level from it while PD is high (see kp_ea).
.subckt kp_core VDD VSS PD REF REFSS VOUT GATE
XB VDD VSS PD NBIAS kp_bias
XEA VDD VSS NBIAS PD REF FB REFSS GATE kp_ea
XDIV VOUT FB VSS kp_div
* estimated wire load: GATE runs from the core to the pass device
CWG GATE VSS 20f
.ends kp_core
