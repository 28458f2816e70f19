// kp_seq: power-down sequencer of kragen-pump (architecture: Logic; Power-down and wake-up; Next:
// VOUT bounded in every state).
//
// clk_n  = !(CLK | PD): the first gate on CLK, an explicit kit NOR2, so that in power-down
//          no node of the macro toggles. Every flop runs on its rising edge.
// rst_n  = !(PD | LOST): asynchronous clear of every flop while PD is high or the clock is lost
//          (LOST from the clock-loss timer kp_ckdet: the clock absent for more than about 1 us).
//          An explicit kit NOR2, so that the clear is one cell output. A lost clock returns the
//          macro to its power-down state; when the clock comes back LOST falls and the
//          synchroniser releases again, and the soft-start count runs again from zero.
// sync   : two flops with D tied high; run goes high two clk_n edges after the reset ends.
// PDI    : !run, the internal power-down that the analog blocks follow instead of PD: high in
//          PD, until two clk_n edges after release, and whenever LOST is high; so the loop
//          starts only with the pump clock. An explicit kit inverter on the run flop's output:
//          one cell on one flop, so no glitch (run moves only at a clk_n edge or the clear).
// ovs    : OV (the core's over-voltage comparator: skip pump pulses while high), asynchronous to
//          the clock, taken by one flop on clk_n and cleared by rst_n. One flop is enough: the
//          clock gate's latch samples its output half a period later, and a late flop only
//          moves one skipped pulse by a period.
// CKPUMP : clk_n through the kit clock gate (dlclkp), enabled by run & !ovs. The gate's latch is
//          transparent only while clk_n is low, so the enable changes CKPUMP only while it is
//          low: no runt pulse; a skipped pulse keeps CKPUMP low for the whole period. CKPUMP is
//          a static 0 in PD and before release. If LOST rises with CLK stopped low (clk_n high
//          and a pulse passing), the closed latch holds that pulse until CLK rises again.
// HOLD   : PDI | ovs, high in power-down as PDI and while the skip holds CKPUMP low: the pass
//          device's header off and the integrator's input switches open, so a skip stores
//          nothing. An explicit kit nand2 of run and !ovs (the clock gate's enable, inverted),
//          not an or2 of PDI and ovs: the clear drops run and ovs together, and run's fall
//          reaches the nand2 directly while !ovs rises one inverter later, so HOLD stays high;
//          the or2 would see ovs fall one inverter before PDI rises, a low glitch.
// cnt    : K+1 bits; counts clk_n edges (not CKPUMP's: skipped pulses must not move SSDONE)
//          while run is high and cnt[K] is low. cnt[K] is SSDONE: it rises 2^K edges after run
//          and holds (the counter stops) until PD or LOST. SSDONE therefore rises (2 + 2^K)
//          clock periods after PD falls (or after LOST falls).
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
