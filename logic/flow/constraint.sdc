# kp_seq timing constraints, read by the stock OpenROAD flow at both of its corners.
# Units are the kit Liberty's: ns and pF.
current_design kp_seq

# CLK: the specification's 20 MHz clock. Every flop runs on the rising edge of clk_n, that is
# on the falling edge of CLK, through the kit NOR u_clkin; the clock tree starts at the NOR's
# output.
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
# Margin for the outside source's jitter, which the specification does not bound: 1% of the
# period on setup. Hold compares one edge with itself, so jitter does not enter it.
set_clock_uncertainty -setup [expr {0.01 * $period}] [get_clocks clk]

# 5% derate on every cell and net delay: early paths 5% faster, late paths 5% slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Edges at the inputs: the benches drive CLK and PD with 1 ns ramps through 100 ohm, so 20-80%
# takes about 0.6 ns; 1 ns is the bound.
set_input_transition 1.0 [get_ports {CLK PD}]
# OV comes from the core's comparator and LOST from the clock-loss timer, each a small analog
# output stage inside the macro: 1 ns is taken as their bound too (their own benches print
# their edges).
set_input_transition 1.0 [get_ports {OV LOST}]

# Loads at the outputs (pF).
# CKPUMP drives only the input inverter of the pump's clock driver (1/0.15 um nfet and
# 3/0.35 um pfet, about 5 fF of gate) and the wire to it.
set_load 0.010 [get_ports CKPUMP]
# SSDONE drives the soft-start bypass switch: its 20/0.35 um nfet gate, about 60 fF at the
# kit's 8.4 fF/um2, its 1.5 um inverter and the wire.
set_load 0.080 [get_ports SSDONE]
# PDI drives the analog blocks' power-down switches in place of PD (a few minimum gates and
# switch gates across the macro, and the longest wire of the block's outputs): 0.050 pF.
set_load 0.050 [get_ports PDI]
# HOLD drives the pass device's header gate directly (16 x 10/0.15 um pfet_01v8_hvt: 0.16 pF,
# pass_pd hold_cgate_ff at tt), kp_ea's HOLDB inverter (a minimum gate) and the wire across the
# macro: 0.200 pF.
set_load 0.200 [get_ports HOLD]

# Electrical limits. Slew: the kit Liberty's own 1.5 ns, stated here so that the flow's report
# counts it. Fanout: a net with more than 10 loads is buffered, so that no net of the block
# rests on one minimum cell's drive; the value is a choice, no kit table sets it.
set_max_transition 1.5 [current_design]
set_max_fanout 10 [current_design]

# SSDONE closes an analog switch and no register samples it. It is launched by the rising edge
# of clk_n (CLK falling) and must settle within that cycle: 20% of the period is left to the
# switch's own turn-on, counted from the same edge of CLK; hold against that edge is the
# flop's clock-to-Q alone.
set_output_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [get_ports SSDONE]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports SSDONE]

# CKPUMP is the gated clock, clk_n through the kit clock gate u_ckgate: a clock, not data. The
# pump's clock driver makes its two phases from it and nothing samples it against CLK, so it
# has no output delay; its load and the slew limit above bound its edges. The gate's enable
# (run, from a flop on the same edge) is timed by the gate's own setup and hold arcs.

# PD is asynchronous to CLK. It clears every flop (RESET_B through the kit NOR u_rst, with LOST)
# and holds clk_n
# low at the NOR, so that in power-down nothing toggles.
# - Assertion is asynchronous: the clear needs no clock, and the NOR stops the clock with it.
# - Release: if CLK is low when PD falls, clk_n rises with PD's own fall, so the release
#   races a clock edge at every flop. The race is harmless: sync1 (D tied high) is the first
#   stage of a two-flop synchroniser and may go metastable, run takes it a full period later;
#   run's D is sync1 (still 0) and each counter bit's D is its own cleared value while run is
#   low, so these flops keep 0 whichever wins. Removal (hold) at the reset pins is therefore
#   not a requirement, and is cut.
# - What the logic does need: the release reaches every counter bit and run before run can
#   rise, that is within one period of sync1's release. Recovery (setup) at the reset pins
#   is kept as a bound of one period from PD, counted without clock latency.
# The input delay of 0 only gives PD an arrival for that bound; PD has no phase to CLK.
set_input_delay 0.0 -clock clk [get_ports PD]
set_max_delay $period -from [get_ports PD] -to [get_pins */RESET_B] -ignore_clock_latency
set_false_path -hold -from [get_ports PD]
# At the NOR, PD is not a clock enable that must wait for a phase of CLK: PD rising while CLK
# is low only ends a high phase of clk_n early (no rising edge, and every flop is being
# cleared), and PD falling gives the release edge above. The gating check that the timer
# infers at the NOR is therefore cut. The same cut covers PD's path on through the clock gate
# to CKPUMP: that is the clock stopping (at most one clipped pump pulse at power-down) and,
# like CKPUMP itself, carries no bound.
set_false_path -from [get_ports PD] -through [get_pins u_clkin/B]

# OV is asynchronous to CLK (a comparator on VOUT). Its only flop is ovs, one synchronising
# stage: a late or metastable capture moves one skipped pump pulse by one period, and the clock
# gate's latch samples ovs half a period later. The input delay of 0 only gives OV an arrival
# (at CLK's rising edge, so half a period to ovs's D at CLK's fall: in the flow run with these
# ports, the worst setup path, 24.86 ns of slack at the fast corner); no phase to CLK is claimed,
# and a real arrival anywhere is absorbed as the flop resolves.
set_input_delay 0.0 -clock clk [get_ports OV]

# LOST is asynchronous too: it joins PD at the reset NOR u_rst (rst_n = !(PD | LOST)) and clears
# every flop, as PD does. It rises only when the clock has been absent for about 1 us and falls
# a few ns after the clock's first level change, so its release is a recovery race like PD's
# (the synchroniser absorbs it; run's D and each counter bit's D keep their cleared values while
# run is low). The same bounds as PD: recovery within one period, no removal (hold) check.
set_input_delay 0.0 -clock clk [get_ports LOST]
set_max_delay $period -from [get_ports LOST] -to [get_pins */RESET_B] -ignore_clock_latency
set_false_path -hold -from [get_ports LOST]

# PDI is !run through the kit inverter u_pdi: a level for the analog blocks' power-down
# switches, which no register samples. It is launched by clk_n's rising edge (CLK falling), and
# its bound, like SSDONE's, is the same cycle less 20% left to the switches.
set_output_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [get_ports PDI]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports PDI]
# HOLD is !(run & !ovs) through the kit nand2 u_hold: a level for the header and the
# integrator's input switches, which no register samples. Launched by clk_n's rising edge as
# PDI, with the same bound.
set_output_delay -clock clk -clock_fall -max [expr {0.2 * $period}] [get_ports HOLD]
set_output_delay -clock clk -clock_fall -min 0.0 [get_ports HOLD]
