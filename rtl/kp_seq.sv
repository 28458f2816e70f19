// kp_seq: power-down sequencer of kragen-pump (architecture: Logic; Power-down and wake-up).
//
// clk_n  = !(CLK | PD): the first gate on CLK, an explicit kit NOR2, so that in power-down
//          no node of the macro toggles. Every flop runs on its rising edge.
// rst_n  = !PD: asynchronous clear of every flop while PD is high.
// sync   : two flops with D tied high; run goes high two clk_n edges after PD falls.
// CKPUMP : clk_n through the kit clock gate (dlclkp), enabled by run. The gate's latch is
//          transparent only while clk_n is low, so the enable changes CKPUMP only while it is
//          low: no runt pulse. CKPUMP is a static 0 in PD and before release.
// cnt    : K+1 bits; counts clk_n edges while run is high and cnt[K] is low. cnt[K] is
//          SSDONE: it rises 2^K edges after run and holds (the counter stops) until PD.
//          SSDONE therefore rises (2 + 2^K) clock periods after PD falls.
module kp_seq #(
    parameter int K = 8
) (
    input  logic CLK,
    input  logic PD,
    output logic CKPUMP,
    output logic SSDONE
);
    logic clk_n;
    logic rst_n;
    logic sync1, run;
    logic [K:0] cnt;

    // Kept as instances so that synthesis can neither move nor merge them.
    sky130_fd_sc_hd__nor2_1 u_clkin (.A(CLK), .B(PD), .Y(clk_n));
    sky130_fd_sc_hd__dlclkp_1 u_ckgate (.CLK(clk_n), .GATE(run), .GCLK(CKPUMP));

    assign rst_n = ~PD;

    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            run   <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
        end
    end

    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n)
            cnt <= '0;
        else if (run && !cnt[K])
            cnt <= cnt + 1'b1;
    end

    assign SSDONE = cnt[K];
endmodule
