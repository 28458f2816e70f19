# kp_seq through the stock OpenROAD flow (ORFS) on sky130hd: make -C $FLOW_HOME DESIGN_CONFIG=<this file>.
# logic/flow/run.sh runs it; paths count from the project's root, two folders above this file.
PROJECT_ROOT := $(abspath $(dir $(abspath $(DESIGN_CONFIG)))../..)

export DESIGN_NAME     = kp_seq
export DESIGN_NICKNAME = kp_seq
export PLATFORM        = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/kp_seq.sv
export SDC_FILE      = $(PROJECT_ROOT)/logic/flow/constraint.sdc

# SystemVerilog through read_slang, the front end of the project's own synthesis
# (logic/synth.tcl); the flow's default read_verilog -sv gave the same cells. The two kit cells
# that the RTL instantiates (the NOR on CLK, the clock gate) resolve to the Liberty cells that
# the flow reads first, so they reach the netlist unchanged; the design is flat, so
# SYNTH_HIERARCHICAL stays off.
export SYNTH_HDL_FRONTEND = slang

# Timing at two corners at once, so that repair sees both (one corner alone repairs one).
# slow: ss, 1.60 V, -40 C, the specification's cold end 20 mV under its 1.62 V floor: at 1.60 V
#       the kit's flop is slower cold than hot (dfrtp_1 clock-to-Q 0.65 against 0.63 ns).
# fast: ff, 1.95 V, -40 C, for hold: at 1.95 V the flop is faster cold than at 100 C (0.197
#       against 0.210 ns). The kit has no 1.98 V view: 30 mV more makes its cells about 3%
#       faster (scaled from its 1.76 and 1.95 V views), less than the 5% early derate.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# Hold is repaired 0.1 ns past zero: the margin covers the difference between the flow's
# estimate before the last extraction and the final timing.
export HOLD_SLACK_MARGIN = 0.1

# 33 cells from synthesis (540 um2): a small square core, with room for a met4 and a met5 strap
# of the platform's grid (pitch 27 um) and for the clock tree and port buffers that the flow adds.
export CORE_UTILIZATION  = 20
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# After the final extraction, the worst setup and hold slack at each corner, for run.sh.
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/logic/flow/corner_slack.tcl
