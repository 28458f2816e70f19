// kp_seq_cosim: rtl/kp_seq.sv as the whole circuit's sequencer in ngspice's d_cosim (Icarus),
// for the benches whose rows are not about the sequencer (spice/kp_seq_rtl.spice; make seq-rtl).
//
// Ports as kp_seq's: inputs CLK PD OV LOST, then outputs CKPUMP SSDONE PDI HOLD, the order in which
// d_cosim connects them. The kit cells that kp_seq instantiates (nor2_1, dlclkp_1, inv_1) come
// from the kit's functional Verilog models, with no delay of their own; each output here carries
// what its path through the cells needs beyond the bridges' own delays (the parameters below).
//
// START_RUN (the image kp_seq_rtl_run.vvp): the flops start at t = 0 in the state at the end of
// the soft-start count, as in regulation (sync1 and run high, ovs low, cnt = 2^K: SSDONE high,
// PDI low, the counter stopped). They are forced for the first picosecond, so that the clock
// edge that the simulator makes of the inputs' first values at t = 0 cannot move them, and then
// released: from there on the design runs as built, and PD or LOST clears it as usual.
`timescale 1ns / 1ps
module kp_seq_cosim #(
    parameter int K = 8,
    // Each beyond what the drop-in's bridges add (spice/kp_seq_rtl.spice: the input's 0.1 ns lag
    // and 10 ps, d_cosim's 0.25 ns, the output's ramp and R_OUT into its load), so that the sum
    // is what the gate netlist's transistors gave at tt in runs/seq_rtl (gate.sp): CLK falling to
    // CKPUMP rising 0.75 ns, to SSDONE rising 0.99 ns, to PDI falling 0.94 ns. The rest came out
    // at or above the transistors' with no delay of their own here: CLK rising to CKPUMP falling
    // 0.64 ns (transistors 0.39), LOST rising to PDI rising 0.60 ns (0.54) and to SSDONE falling
    // 0.68 ns (0.58).
    parameter realtime T_CKPUMP_R = 0.19, // CKPUMP rising (CLK falling)
    parameter realtime T_CKPUMP_F = 0.0,  // CKPUMP falling (CLK rising)
    parameter realtime T_SSDONE_R = 0.36, // SSDONE rising (CLK falling)
    parameter realtime T_SSDONE_F = 0.0,  // SSDONE falling (PD or LOST rising)
    parameter realtime T_PDI_R = 0.0,     // PDI rising (PD or LOST rising)
    parameter realtime T_PDI_F = 0.31,    // PDI falling (CLK falling: run rises)
    // HOLD: seq_ov at tt (the gate netlist's transistors, HOLD into the header's 160 fF and an
    // inv_1) gave CLK falling to HOLD rising 2.09 ns, falling 1.78 ns; less the bridges' 0.63 ns
    // (as PDI's) and R_OUT into that load, about 0.55 ns. An estimate: runs/seq_rtl does not
    // compare HOLD.
    parameter realtime T_HOLD_R = 0.9,    // HOLD rising (CLK falling: ovs rises)
    parameter realtime T_HOLD_F = 0.6     // HOLD falling (CLK falling: run rises or ovs falls)
) (
    input  logic CLK,
    input  logic PD,
    input  logic OV,
    input  logic LOST,
    output logic CKPUMP,
    output logic SSDONE,
    output logic PDI,
    output logic HOLD
);
    wire ck, ss, pdi, hold;

    kp_seq #(.K(K)) dut (.CLK, .PD, .OV, .LOST, .CKPUMP(ck), .SSDONE(ss), .PDI(pdi), .HOLD(hold));

    assign #(T_CKPUMP_R, T_CKPUMP_F) CKPUMP = ck;
    assign #(T_SSDONE_R, T_SSDONE_F) SSDONE = ss;
    assign #(T_PDI_R, T_PDI_F) PDI = pdi;
    assign #(T_HOLD_R, T_HOLD_F) HOLD = hold;

`ifdef START_RUN
    initial begin
        force dut.sync1 = 1'b1;
        force dut.run = 1'b1;
        force dut.ovs = 1'b0;
        force dut.cnt = (K + 1)'(1) << K;
        #0.001;
        release dut.sync1;
        release dut.run;
        release dut.ovs;
        release dut.cnt;
    end
`endif
endmodule
