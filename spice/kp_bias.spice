* kp_bias: placeholder until the block is written
.subckt kp_bias VDD VSS PD NBIAS
.ends kp_bias
