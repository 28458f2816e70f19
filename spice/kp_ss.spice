* kp_ss: placeholder until the block is written
.subckt kp_ss VDD VSS PD SSDONE REF REFSS
.ends kp_ss
