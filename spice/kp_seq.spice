* kp_seq: placeholder until the block is written
.subckt kp_seq VDD VSS CLK PD CKPUMP SSDONE
.ends kp_seq
