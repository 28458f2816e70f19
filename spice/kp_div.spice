* kp_div: placeholder until the block is written
.subckt kp_div VOUT FB VSS
.ends kp_div
