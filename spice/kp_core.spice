* kp_core: placeholder until the block is written
.subckt kp_core VDD VSS PD REFSS VOUT GATE
.ends kp_core
