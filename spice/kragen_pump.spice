* kragen_pump: the macro's top
* Pins: VDD VSS REF CLK PD VOUT (architecture: Pins of the macro); wiring only. REF -> kp_ss ->
* REFSS -> kp_core -> GATE -> kp_pass -> RAIL -> kp_clkdrv and kp_pump (x3) -> VOUT; CLK -> kp_seq
* -> CKPUMP and SSDONE.
* Only kp_seq and kp_ckdet see the pin PD. Every analog block follows PDI, the sequencer's internal
* power-down: high in PD, and until the sequencer has seen the clock (two clk_n edges after PD
* falls), and whenever kp_ckdet finds the clock lost (LOST clears the sequencer). So the bias, the
* soft start, the integrator's preset, the pass device's header and the rail's and VOUT's
* pull-downs are released only with the pump clock (design review C1, C2). kp_core's comparator
* kp_ovc raises OV when FB passes REFSS by about 2%; kp_seq then skips pump clock pulses and
* raises HOLD (PDI, or pulses skipped): the pass device's header turns off, so RAIL is not charged
* while the pump is stopped, and kp_ea's R_in and R_in' switches open, so the integrator holds
* (architecture: Next: light load as a designed state).
* kragen_pump_rtl and kragen_pump_rtl_run are the same wiring with the sequencer as its RTL in
* Icarus through d_cosim (spice/kp_seq_rtl.spice, which such a deck includes): from reset, and
* starting at the end of its count (for benches that start from regulation through .ic). They serve
* whole-circuit benches whose rows are not about the sequencer's transistors; kragen_pump, with the
* sequencer's kit-cell transistors, is the product and serves `top`. The three differ in their
* XSEQ line alone (tests/test_top_views.py). (ngspice's .if would choose the sequencer by a
* parameter, but any .if in a deck leaves the kit's model parameters undefined.)
.subckt kragen_pump VDD VSS REF CLK PD VOUT
XSEQ VDD VSS CLK PD OV LOST CKPUMP SSDONE PDI HOLD kp_seq
XCKD VDD VSS PD CLK REF LOST kp_ckdet
XSS VDD VSS PDI SSDONE REF REFSS kp_ss
XCORE VDD VSS PDI HOLD REF REFSS VOUT GATE OV kp_core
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
XCORE VDD VSS PDI HOLD REF REFSS VOUT GATE OV kp_core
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
XCORE VDD VSS PDI HOLD REF REFSS VOUT GATE OV kp_core
XPASS VDD VSS PDI HOLD GATE RAIL kp_pass
XCK RAIL VSS CKPUMP P1 P1B P2 P2B kp_clkdrv
XDEC VDD VSS kp_decap
XPUMP RAIL VSS PDI P1 P1B P2 P2B VOUT kp_pump
* GATE wire, core to pass device (estimate)
CWG GATE VSS 20f
.ends kragen_pump_rtl_run
