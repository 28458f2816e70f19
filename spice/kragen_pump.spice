* kragen_pump: the macro's top
* Pins: VDD VSS REF CLK PD VOUT (architecture: Pins of the macro); wiring only. REF -> kp_ss ->
* REFSS -> kp_core -> GATE -> kp_pass -> RAIL -> kp_clkdrv and kp_pump (x3) -> VOUT; CLK -> kp_seq
* -> CKPUMP and SSDONE.
.subckt kragen_pump VDD VSS REF CLK PD VOUT
XSEQ VDD VSS CLK PD CKPUMP SSDONE kp_seq
XSS VDD VSS PD SSDONE REF REFSS kp_ss
XCORE VDD VSS PD REF REFSS VOUT GATE OV kp_core
XPASS VDD VSS PD GATE RAIL kp_pass
XCK RAIL VSS CKPUMP P1 P1B P2 P2B kp_clkdrv
XPUMP RAIL VSS PD P1 P1B P2 P2B VOUT kp_pump
* GATE wire, core to pass device (estimate)
CWG GATE VSS 20f
.ends kragen_pump
