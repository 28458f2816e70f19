# kp_seq synthesis: rtl/kp_seq.sv to a gate netlist of sky130_fd_sc_hd cells.
# Run from the project root: TMPDIR=/tmp yosys -c logic/synth.tcl (make seq does so).
yosys -import

set hd   $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set lib  $hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
# Stubs of the kit cells that the RTL instantiates (the NOR on CLK, the clock gate).
set stub $hd/verilog/sky130_fd_sc_hd__blackbox.v

read_liberty -lib $lib
read_slang -v $stub --top kp_seq rtl/kp_seq.sv
hierarchy -check -top kp_seq
synth -top kp_seq -flatten
# Flops: only the reset flop (dfrtp) and plain logic; no low-power, probe or clock-tree cells,
# and the smallest drive where abc has the choice.
set dont {*lpflow* *probe* *clkbuf* *clkdly* *clkinv* *dlygate* *dlymetal*}
foreach s {2 4 6 8 12 16} { lappend dont *_$s }
set du {}
foreach d $dont { lappend du -dont_use $d }
dfflibmap -liberty $lib {*}$du
# dfflibmap gives every flop its own inverter on PD: share one.
opt_merge
opt_clean
abc -liberty $lib {*}$du
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert
tee -o logic/kp_seq.stat.txt stat -liberty $lib
write_verilog -noattr -noexpr -nodec -nohex logic/kp_seq.gate.v
