* kp_ea: placeholder until the block is written
.subckt kp_ea VDD VSS NBIAS PD FB REFSS OUT
.ends kp_ea
