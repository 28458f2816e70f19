* kp_core: the drawn core
* Ports: VDD VSS PD HOLD REF REFSS VOUT GATE OV: bias branch, error amplifier in its type-II network,
* feedback divider and over-voltage comparator. REF is added to the architecture's ports: in PD
* the amplifier's integrator preset takes its level from it (kp_ea). OV is added too: the
* comparator's output (kp_ovc, on VOUT through a sense string of its own), high while VOUT is
* about 1.8% above its regulated level, low in PD, for the sequencer's pulse skipping. HOLD opens
* the integrator's input switches (kp_ea).
.subckt kp_core VDD VSS PD HOLD REF REFSS VOUT GATE OV
XB VDD VSS PD NBIAS kp_bias
XEA VDD VSS NBIAS PD HOLD REF FB REFSS GATE kp_ea
XDIV VOUT FB VSS kp_div
XOVC VDD VSS NBIAS PD VOUT REFSS OV kp_ovc
.ends kp_core
