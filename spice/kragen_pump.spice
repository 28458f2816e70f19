* kragen_pump: the top of the regulated 3.3 V charge-pump macro; wiring only.
* Pins: VDD VSS REF CLK PD VOUT (architecture: Pins of the macro).
* Signal flow: REF -> kp_ss (soft start) -> REFSS -> kp_core (bias, error amplifier in its type-II
* network, divider) -> GATE -> kp_pass (PD header, pass pfet, C_rail) -> RAIL -> kp_clkdrv and
* kp_pump (x3) -> VOUT; CLK -> kp_seq (NOR with PD first, reset synchroniser, soft-start counter,
* gated pump clock CKPUMP, SSDONE).
.subckt kragen_pump VDD VSS REF CLK PD VOUT
XSEQ VDD VSS CLK PD CKPUMP SSDONE kp_seq
XSS VDD VSS PD SSDONE REF REFSS kp_ss
XCORE VDD VSS PD REF REFSS VOUT GATE kp_core
XPASS VDD VSS PD GATE RAIL kp_pass
XCK RAIL VSS CKPUMP P1 P1B P2 P2B kp_clkdrv
XPUMP RAIL VSS PD P1 P1B P2 P2B VOUT kp_pump
.ends kragen_pump
