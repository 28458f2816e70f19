// kp_seq_ref: what the power-down sequencer must do, cycle by cycle (architecture: Logic (kp_seq);
// Power-down and wake-up). Behavioural, for the bench only; it shares no code with rtl/kp_seq.sv.
//
// The sequencer sees the clock clk_n = !(CLK | PD): it rises at each CLK fall while PD is low.
// PD high holds it in reset. After PD falls, the reset synchroniser releases on the second clk_n
// edge and enables the pump clock, which then passes whole clk_n pulses from the next edge on;
// 2^K edges after the release SSDONE rises and holds until PD.
//
// PD falling while CLK is low also raises clk_n, at the instant that the reset is released:
// whether the synchroniser takes that edge is a recovery race, and either way is correct.
// PD_EDGE says whether this model takes it; the bench runs one model of each.
`timescale 1ns / 1ps
module kp_seq_ref #(
    parameter int K = 8,
    parameter bit PD_EDGE = 1'b0
) (
    input  logic CLK,
    input  logic PD,
    output logic CKPUMP,
    output logic SSDONE
);
    localparam int RELEASE = 2;                // clk_n edges from PD falling to the release
    localparam int DONE    = RELEASE + 2 ** K; // clk_n edges from PD falling to SSDONE

    int unsigned edges = 0; // clk_n edges since PD fell, held at DONE

    task automatic tick();
        if (edges < DONE) edges++;
    endtask

    always @(negedge CLK) if (PD === 1'b0) tick();
    always @(negedge PD) if (CLK === 1'b0 && PD_EDGE) tick();
    always @(posedge PD) edges = 0;

    wire clk_n = !(CLK || PD);
    // The enable rises on the release edge, while clk_n is high: the gate passes the next pulse.
    assign CKPUMP = clk_n && edges > RELEASE;
    assign SSDONE = edges >= DONE;
endmodule
