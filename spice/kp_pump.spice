* kp_pump: placeholder until the block is written
.subckt kp_pump RAIL VSS PD P1 P1B P2 P2B VOUT
.ends kp_pump
