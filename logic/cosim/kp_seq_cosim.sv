// kp_seq_cosim: rtl/kp_seq.sv as the whole circuit's sequencer in ngspice's d_cosim (Icarus),
// for the benches whose rows are not about the sequencer (spice/kp_seq_rtl.spice; make seq-rtl).
//
// Ports as kp_seq's: inputs CLK PD OV LOST, then outputs CKPUMP SSDONE PDI, the order in which
// d_cosim connects them. The kit cells that kp_seq instantiates (nor2_1, dlclkp_1, inv_1) come
// from the kit's functional Verilog models, with no delay of their own; each output here carries
// the delay of its path through the cells, from CLK's edge to the output's own edge at half the
// supply, as the gate netlist's transistors give it at tt with the drop-in's loads (kp_clkdrv on
// CKPUMP, kp_ss on SSDONE): the numbers are in spice/kp_seq_rtl.spice, where they were run.
// The inputs' bridges add 10 ps, the outputs' bridges their edges.
//
// START_RUN (the image kp_seq_rtl_run.vvp): the flops start at t = 0 in the state at the end of
// the soft-start count, as in regulation (sync1 and run high, ovs low, cnt = 2^K: SSDONE high,
// PDI low, the counter stopped). They are forced for the first picosecond, so that the clock
// edge that the simulator makes of the inputs' first values at t = 0 cannot move them, and then
// released: from there on the design runs as built, and PD or LOST clears it as usual.
`timescale 1ns / 1ps
module kp_seq_cosim #(
    parameter int K = 8,
    parameter realtime T_CKPUMP_R = 0.40, // CLK falling to CKPUMP rising, ns
    parameter realtime T_CKPUMP_F = 0.35, // CLK rising to CKPUMP falling
    parameter realtime T_SSDONE = 0.60,   // CLK falling to SSDONE rising
    parameter realtime T_PDI = 0.70       // CLK falling to PDI falling
) (
    input  logic CLK,
    input  logic PD,
    input  logic OV,
    input  logic LOST,
    output logic CKPUMP,
    output logic SSDONE,
    output logic PDI
);
    wire ck, ss, pdi;

    kp_seq #(.K(K)) dut (.CLK, .PD, .OV, .LOST, .CKPUMP(ck), .SSDONE(ss), .PDI(pdi));

    assign #(T_CKPUMP_R, T_CKPUMP_F) CKPUMP = ck;
    assign #(T_SSDONE, T_PDI) SSDONE = ss;
    assign #(T_PDI, T_PDI) PDI = pdi;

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
