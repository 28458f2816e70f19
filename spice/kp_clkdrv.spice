* kp_clkdrv: placeholder until the block is written
.subckt kp_clkdrv RAIL VSS CK P1 P1B P2 P2B
.ends kp_clkdrv
