* kp_pass: placeholder until the block is written
.subckt kp_pass VDD VSS PD GATE RAIL
.ends kp_pass
