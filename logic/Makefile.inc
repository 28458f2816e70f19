# kp_seq: RTL to kit-cell gate netlist to SPICE. Included by the project's Makefile (run from the root).
SEQ_PORTS := CLK PD OV LOST CKPUMP SSDONE PDI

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
