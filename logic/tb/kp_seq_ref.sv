// kp_seq_ref: what the power-down sequencer must do, cycle by cycle (architecture: Logic (kp_seq);
// Power-down and wake-up; Next: VOUT bounded in every state). Behavioural, for the bench only; it
// shares no code with rtl/kp_seq.sv.
//
// The sequencer sees the clock clk_n = !(CLK | PD): it rises at each CLK fall while PD is low.
// PD high, or LOST high (the clock-loss timer), holds it in reset. After the reset ends, the reset
// synchroniser releases on the second clk_n edge: run rises, PDI (= !run) falls, and the pump
// clock is enabled, which then passes whole clk_n pulses from the next edge on; 2^K edges after
// the release SSDONE rises and holds until PD or LOST.
//
// OV is taken at each clk_n edge (ovs); the pump clock's enable is run & !ovs as it stood just
// before a clk_n edge, held through that clk_n pulse by the clock gate's latch (transparent while
// clk_n is low, closed while it is high). So OV seen at edge n skips the pulse of edge n+1, and a
// reset while clk_n is high (LOST with CLK stopped low) leaves the pulse that is passing until
// clk_n falls. The count runs on clk_n edges, whatever OV does.
//
// PD falling while CLK is low (and LOST low) also raises clk_n, at the instant that the reset is
// released: whether the synchroniser takes that edge is a recovery race, and either way is
// correct. PD_EDGE says whether this model takes it; the bench runs one model of each. LOST
// falls a few ns after a CLK edge (the timer releases on a level change), never at one: no race.
//
// HOLD is PDI or ovs: high in reset and before the release, and from the clk_n edge that takes OV
// high to the one that takes it low (so it rises half a period before the first skipped pulse
// would have begun, and falls half a period before the first pulse let through).
`timescale 1ns / 1ps
module kp_seq_ref #(
    parameter int K = 8,
    parameter bit PD_EDGE = 1'b0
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
    localparam int RELEASE = 2;                // clk_n edges from the reset's end to the release
    localparam int DONE    = RELEASE + 2 ** K; // clk_n edges from the reset's end to SSDONE

    int unsigned edges = 0; // clk_n edges since the reset ended, held at DONE
    bit ovs = 1'b0;         // OV at the last clk_n edge
    bit en = 1'b0;          // the clock gate's latched enable

    wire clk_n = !(CLK || PD);
    wire in_reset = PD !== 1'b0 || LOST !== 1'b0;
    wire run = edges >= RELEASE;

    task automatic tick();
        en = run && !ovs;          // the latch closes as clk_n rises, before the flops move
        if (edges < DONE) edges++;
        ovs = OV;
    endtask

    task automatic clear();
        edges = 0;
        ovs = 1'b0;
        if (!clk_n) en = 1'b0;     // transparent latch: the cleared enable passes at once
    endtask

    always @(negedge CLK) if (!in_reset) tick();
    always @(negedge PD) if (CLK === 1'b0 && PD_EDGE && LOST === 1'b0) tick();
    always @(posedge PD) clear();
    always @(posedge LOST) clear();
    // clk_n falling (CLK rising, or PD rising): the latch opens on the current enable
    always @(posedge CLK) en = run && !ovs && !in_reset;
    always @(posedge PD) en = 1'b0;

    assign CKPUMP = clk_n && en;
    assign SSDONE = edges >= DONE;
    assign PDI = !run;
    assign HOLD = !run || ovs;
endmodule
