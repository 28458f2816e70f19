* kragen_pump: the macro's top
* PDI (kp_seq): power-down, clock not yet seen, clock lost, or REF not yet seen (kp_ckdet's LOST)
* HOLD (kp_seq): PDI or pulses skipped; the pass device's header only
* kp_core's HOLD on PDI: the integrator held through skips left the no-load tail slower
* (failures log, "The integrator held through skips"); kp_core's SSDONE from kp_seq; kp_boost
* beside the core drives its npre in the first ~1 us of each power-down
* three views, one XSEQ line each (tests/test_top_views.py): kp_seq's transistors; its RTL from
* reset; its RTL at the end of its count (benches that start from regulation)
.subckt kragen_pump VDD VSS REF CLK PD VOUT
XSEQ VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD kp_seq
XCKD VDD VSS PD CLK REF LOST kp_ckdet
XSS VDD VSS PDI SSDONE REF REFSS kp_ss
XCORE VDD VSS PDI PDI SSDONE REF REFSS VOUT GATE OV NPRE kp_core
XBST VDD VSS PDI NPRE kp_boost
XPASS VDD VSS PDI HOLD GATE RAIL kp_pass
XCK RAIL VSS CKPUMP P1 P1B P2 P2B kp_clkdrv
XDEC VDD VSS kp_decap
XPUMP RAIL VSS PDI P1 P1B P2 P2B VOUT kp_pump
* GATE wire, core to pass device (estimate)
CWG GATE VSS 20f
.ends kragen_pump

.subckt kragen_pump_rtl VDD VSS REF CLK PD VOUT
XSEQ VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD kp_seq_rtl
XCKD VDD VSS PD CLK REF LOST kp_ckdet
XSS VDD VSS PDI SSDONE REF REFSS kp_ss
XCORE VDD VSS PDI PDI SSDONE REF REFSS VOUT GATE OV NPRE kp_core
XBST VDD VSS PDI NPRE kp_boost
XPASS VDD VSS PDI HOLD GATE RAIL kp_pass
XCK RAIL VSS CKPUMP P1 P1B P2 P2B kp_clkdrv
XDEC VDD VSS kp_decap
XPUMP RAIL VSS PDI P1 P1B P2 P2B VOUT kp_pump
* GATE wire, core to pass device (estimate)
CWG GATE VSS 20f
.ends kragen_pump_rtl

.subckt kragen_pump_rtl_run VDD VSS REF CLK PD VOUT
XSEQ VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD kp_seq_rtl_run
XCKD VDD VSS PD CLK REF LOST kp_ckdet
XSS VDD VSS PDI SSDONE REF REFSS kp_ss
XCORE VDD VSS PDI PDI SSDONE REF REFSS VOUT GATE OV NPRE kp_core
XBST VDD VSS PDI NPRE kp_boost
XPASS VDD VSS PDI HOLD GATE RAIL kp_pass
XCK RAIL VSS CKPUMP P1 P1B P2 P2B kp_clkdrv
XDEC VDD VSS kp_decap
XPUMP RAIL VSS PDI P1 P1B P2 P2B VOUT kp_pump
* GATE wire, core to pass device (estimate)
CWG GATE VSS 20f
.ends kragen_pump_rtl_run
