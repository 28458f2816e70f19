// kp_seq: power-down sequencer
module kp_seq #(
    parameter int K = 8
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
    logic clk_n;
    logic rst_n;
    logic sync1, run;
    logic ovs;
    logic [K:0] cnt;

    // Kept as instances so that synthesis can neither move nor merge them.
    sky130_fd_sc_hd__nor2_1 u_clkin (.A(CLK), .B(PD), .Y(clk_n));
    sky130_fd_sc_hd__nor2_1 u_rst (.A(PD), .B(LOST), .Y(rst_n));
    sky130_fd_sc_hd__dlclkp_1 u_ckgate (.CLK(clk_n), .GATE(run & ~ovs), .GCLK(CKPUMP));
    sky130_fd_sc_hd__inv_1 u_pdi (.A(run), .Y(PDI));
    sky130_fd_sc_hd__nand2_1 u_hold (.A(run), .B(~ovs), .Y(HOLD));

    always_ff @(posedge clk_n or negedge rst_n) begin
        if (!rst_n) begin
            sync1 <= 1'b0;
            run   <= 1'b0;
            ovs   <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            run   <= sync1;
            ovs   <= OV;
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
