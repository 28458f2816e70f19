# kp_seq: RTL to kit-cell gate netlist to SPICE. Included by the project's Makefile (run from the root).
SEQ_PORTS := CLK PD OV LOST CKPUMP SSDONE PDI HOLD

.PHONY: seq
seq: spice/kp_seq.spice

logic/kp_seq.gate.v: rtl/kp_seq.sv logic/synth.tcl
	TMPDIR=/tmp yosys -q -l /tmp/kp_seq_synth.log -c logic/synth.tcl

spice/kp_seq.spice: logic/kp_seq.gate.v scripts/v2spice.py
	python3 scripts/v2spice.py logic/kp_seq.gate.v -o $@ --ports "$(SEQ_PORTS)" --command "make seq"

# kp_seq's self-checking bench and reset test in Icarus (bench `logic`); logs in $SIGNOFF_DIR or a
# temporary folder
.PHONY: logic-bench
logic-bench:
	python3 logic/tb/run.py

# kp_seq through the kit's stock OpenROAD flow (bench `flow`); work in $SIGNOFF_DIR or a temporary
# folder, never in the flow's own tree
.PHONY: logic-flow
logic-flow:
	bash logic/flow/run.sh

# kp_seq's RTL compiled for ngspice's d_cosim (spice/kp_seq_rtl.spice): the drop-in that the
# whole-circuit benches not about the sequencer may use. Two images: kp_seq_rtl.vvp starts with
# its flops unknown, as the transistors; kp_seq_rtl_run.vvp starts at the end of the soft-start
# count (for benches that start from regulation through .ic). Built, never committed.
SEQ_KIT_V := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
SEQ_RTL_SRC := logic/cosim/kp_seq_cosim.sv rtl/kp_seq.sv
SEQ_RTL_CMD = iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s kp_seq_cosim -o $@ $(SEQ_RTL_SRC) \
	$(SEQ_KIT_V)/primitives.v $(SEQ_KIT_V)/sky130_fd_sc_hd.v

.PHONY: seq-rtl
seq-rtl: build/seq/kp_seq_rtl.vvp build/seq/kp_seq_rtl_run.vvp

build/seq/kp_seq_rtl.vvp: $(SEQ_RTL_SRC)
	@mkdir -p build/seq
	$(SEQ_RTL_CMD)

build/seq/kp_seq_rtl_run.vvp: $(SEQ_RTL_SRC)
	@mkdir -p build/seq
	$(SEQ_RTL_CMD) -DSTART_RUN

# the recorded comparison of the drop-in with the gate netlist's transistors, at tt (runs/seq_rtl)
.PHONY: seq-rtl-compare
seq-rtl-compare: seq-rtl
	signoff sim runs/seq_rtl.toml seq_rtl_gate --corner tt
	signoff sim runs/seq_rtl.toml seq_rtl_rtl --corner tt
