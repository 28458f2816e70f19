// kp_seq_tb: self-checking bench of the power-down sequencer, with its reset test (architecture:
// Logic (kp_seq); Power-down and wake-up). Icarus: iverilog -g2012, the kit cells from the kit's
// own functional models (logic/tb/run.py). Define GATE to run the gate netlist (K as built).
//
// kp_seq runs beside two reference models (kp_seq_ref) that differ only where the design may take
// either way: whether the clk_n edge made by PD falling while CLK is low is a synchroniser edge.
// A model stays a candidate while the outputs match it; a mismatch is when they match no
// candidate. Checks, each counted in `failures` and printed with its time and case:
//   compare : CKPUMP, SSDONE, PDI and HOLD against the candidates, every 1 ns (0.5 ns off the stimulus
//             grid, longer than any delay of the cell models); a lasting mismatch counts once a case;
//   unknown : reset test: any X or Z on CKPUMP, SSDONE, PDI or HOLD from 0.5 ns after PD first rises,
//             at any event (the flops start unknown at time 0, with the clock running and PD low);
//             a lasting unknown counts once a case;
//   runt    : CKPUMP high or low for less than a clock phase, or rising while PD or LOST is high;
//             a high pulse that PD ends is PD's clear, not a runt;
//   SSDONE  : it rises only at a clk_n edge and falls only at PD or LOST rising (a pulse between
//             samples);
//   PDI     : it falls only at a clk_n edge and rises only at PD or LOST rising (a glitch between
//             samples);
//   HOLD    : it falls only at a clk_n edge (run rising, or ovs falling) and rises only at a clk_n
//             edge (ovs rising) or at PD or LOST rising: a glitch at the clear shows here.
// The reset test fails too if SSDONE is not unknown when PD first rises (it would prove nothing).
// Stimulus: CLK on a 50 ns grid (20 MHz, 25 ns phases) that can be held high or low; PD, OV and
// LOST move on whole ns, never at a CLK edge. LOST, which the clock-loss timer raises after about
// 1 us without a clock edge, is raised here after 20 held periods (or as a pulse with the clock
// running) and falls a few ns after the clock's first level change. The bench never waits on the
// design, and stops with $fatal past MAX_CYCLES clock periods.
`timescale 1ns / 1ps
module kp_seq_tb;
    parameter int K = 8;                 // as built; a small K reaches the counter's end sooner
    localparam int T = 50;               // CLK period, ns
    localparam int TH = T / 2;           // one clock phase
    localparam int DONE = 2 + 2 ** K;    // clk_n edges from PD falling to SSDONE
    localparam int MAX_CYCLES = 48 * 2 ** K + 2000;

    logic CLK = 1'b0;
    logic PD = 1'b0;
    logic OV = 1'b0;
    logic LOST = 1'b0;
    bit   clk_on = 1'b1;
    wire  CKPUMP, SSDONE, PDI, HOLD;
    wire  ck_a, ss_a, pdi_a, hold_a, ck_b, ss_b, pdi_b, hold_b;

`ifdef GATE
    kp_seq dut (.CLK, .PD, .OV, .LOST, .CKPUMP, .SSDONE, .PDI, .HOLD);
    initial if (K != 8) $fatal(1, "the gate netlist is built with K = 8, not %0d", K);
`else
    kp_seq #(.K(K)) dut (.CLK, .PD, .OV, .LOST, .CKPUMP, .SSDONE, .PDI, .HOLD);
`endif
    kp_seq_ref #(.K(K), .PD_EDGE(1'b0)) ref_a (.CLK, .PD, .OV, .LOST, .CKPUMP(ck_a),
                                               .SSDONE(ss_a), .PDI(pdi_a), .HOLD(hold_a));
    kp_seq_ref #(.K(K), .PD_EDGE(1'b1)) ref_b (.CLK, .PD, .OV, .LOST, .CKPUMP(ck_b),
                                               .SSDONE(ss_b), .PDI(pdi_b), .HOLD(hold_b));

    // CLK toggles on a fixed grid; clk_on low holds it where it is (a stopped clock).
    always #TH if (clk_on) CLK = ~CLK;

    int cycles = 0;
    always @(posedge CLK)
        if (++cycles > MAX_CYCLES) $fatal(1, "time-out: more than %0d clock periods", MAX_CYCLES);
    initial begin
        #(2.0 * MAX_CYCLES * T);
        $fatal(1, "time-out: %0d clock periods of time", 2 * MAX_CYCLES);
    end

    // ---- checks ------------------------------------------------------------------------------
    int    failures = 0;
    int    cases = 0;
    string case_name = "power-up";
    bit    armed = 1'b0;                  // outputs judged from just after PD first rises
    bit    alive_a = 1'b1, alive_b = 1'b1; // candidates since PD last rose
    bit    in_mismatch = 1'b0;
    bit    in_unknown = 1'b0;
    realtime ck_rose = 0.0, ck_fell = 0.0;

    // X or Z on any output (a reduction, as Icarus's $isunknown of a concatenation reads 1)
    function automatic bit unknown();
        return (^{CKPUMP, SSDONE, PDI, HOLD}) === 1'bx;
    endfunction

    task automatic fail(string what);
        failures++;
        $display("FAIL %0.1f ns [%s] %s", $realtime, case_name, what);
    endtask

    // The reset test means something only if it starts from unknown flops: SSDONE (a counter
    // flop) is still unknown when PD first rises, whatever the clock did before.
    initial begin
        @(posedge PD);
        if (SSDONE !== 1'bx)
            fail($sformatf("reset test: SSDONE %b, not unknown, before PD first rose", SSDONE));
        #0.5 armed = 1'b1;
        ck_rose = $realtime;
        ck_fell = $realtime;
        in_unknown = unknown();
        if (in_unknown)
            fail($sformatf("unknown output after PD: CKPUMP %b SSDONE %b PDI %b HOLD %b", CKPUMP,
                           SSDONE, PDI, HOLD));
    end

    always @(CKPUMP or SSDONE or PDI or HOLD)
        if (armed) begin
            if (unknown() && !in_unknown)
                fail($sformatf("unknown output: CKPUMP %b SSDONE %b PDI %b HOLD %b", CKPUMP, SSDONE,
                               PDI, HOLD));
            in_unknown = unknown();
        end

    always @(CKPUMP)
        if (armed) begin
            if (CKPUMP === 1'b1) begin
                if (PD !== 1'b0)
                    fail("CKPUMP rose while PD is high");
                else if (LOST !== 1'b0)
                    fail("CKPUMP rose while LOST is high");
                else if ($realtime - ck_fell < TH)
                    fail($sformatf("runt: CKPUMP low for %0.1f ns", $realtime - ck_fell));
                ck_rose = $realtime;
            end else if (CKPUMP === 1'b0) begin
                if (PD !== 1'b1 && $realtime - ck_rose < TH)
                    fail($sformatf("runt: CKPUMP high for %0.1f ns", $realtime - ck_rose));
                ck_fell = $realtime;
            end
        end

    // SSDONE moves only on a clk_n edge (rising) or on PD or LOST rising (falling), within the
    // cell models' delay: a pulse between samples shows here. PDI likewise, the other way round.
    realtime clk_fell = -1.0, clr_rose = -1.0;
    always @(negedge CLK) if (PD === 1'b0) clk_fell = $realtime;
    always @(posedge PD) clr_rose = $realtime;
    always @(posedge LOST) clr_rose = $realtime;
    function automatic bit at_edge();
        return PD === 1'b0 && LOST === 1'b0 && $realtime - clk_fell <= 0.5;
    endfunction
    function automatic bit at_clear();
        return (PD === 1'b1 || LOST === 1'b1) && $realtime - clr_rose <= 0.5;
    endfunction
    always @(SSDONE)
        if (armed) begin
            if (SSDONE === 1'b1 && !at_edge())
                fail("SSDONE rose off a clk_n edge");
            else if (SSDONE === 1'b0 && !at_clear())
                fail("SSDONE fell off PD or LOST rising");
        end
    always @(PDI)
        if (armed) begin
            if (PDI === 1'b0 && !at_edge())
                fail("PDI fell off a clk_n edge");
            else if (PDI === 1'b1 && !at_clear())
                fail("PDI rose off PD or LOST rising");
        end
    always @(HOLD)
        if (armed) begin
            if (HOLD === 1'b0 && !at_edge())
                fail("HOLD fell off a clk_n edge");
            else if (HOLD === 1'b1 && !at_edge() && !at_clear())
                fail("HOLD rose off a clk_n edge or PD or LOST rising");
        end

    task automatic compare();
        bit ma, mb, ok;
        if (!armed) return;
        ma = CKPUMP === ck_a && SSDONE === ss_a && PDI === pdi_a && HOLD === hold_a;
        mb = CKPUMP === ck_b && SSDONE === ss_b && PDI === pdi_b && HOLD === hold_b;
        ok = (alive_a && ma) || (alive_b && mb);
        if (ok) begin
            alive_a &= ma;
            alive_b &= mb;
        end else if (!in_mismatch)
            fail($sformatf("CKPUMP %b SSDONE %b PDI %b HOLD %b, reference %b %b %b %b", CKPUMP,
                           SSDONE, PDI, HOLD, alive_a ? ck_a : ck_b, alive_a ? ss_a : ss_b,
                           alive_a ? pdi_a : pdi_b, alive_a ? hold_a : hold_b));
        in_mismatch = !ok;
    endtask

    initial begin
        #0.5;
        forever begin
            compare();
            #1;
        end
    end

    // Which way the design took the edge of PD falling with CLK low (a note, not judged).
    int  taken = 0, not_taken = 0;
    bit  race = 1'b0;
    task automatic tally_race();
        if (race && alive_a != alive_b) begin
            if (alive_b) taken++;
            else not_taken++;
        end
        race = 1'b0;
    endtask
    always @(negedge PD) race = (CLK === 1'b0);
    always @(posedge PD) begin
        tally_race();
        alive_a = 1'b1;
        alive_b = 1'b1;
    end
    always @(posedge LOST) if (PD === 1'b0) begin
        tally_race();
        alive_a = 1'b1;
        alive_b = 1'b1;
    end

    // ---- stimulus ----------------------------------------------------------------------------
    task automatic start(string name);
        case_name = name;
        cases++;
        in_mismatch = 1'b0;
        in_unknown = 1'b0;
    endtask

    // n falls of a running CLK (clk_n edges while PD is low)
    task automatic falls(int n);
        repeat (n) @(negedge CLK);
    endtask

    // ns into the next phase of CLK at the level `high` (CLK running)
    task automatic into(bit high, int ns);
        if (high) @(posedge CLK);
        else @(negedge CLK);
        #ns;
    endtask

    // PD falls ns into a CLK phase, then n clk_n edges
    task automatic wake(bit high, int ns, int n);
        into(high, ns);
        PD = 1'b0;
        falls(n);
    endtask

    // PD rises ns into a CLK phase and stays high for n CLK falls
    task automatic sleep(bit high, int ns, int n);
        into(high, ns);
        PD = 1'b1;
        falls(n);
    endtask

    task automatic pulse(int ns);
        PD = 1'b1;
        #ns PD = 1'b0;
    endtask

    // hold CLK at a level (it stops right after that edge), and let it run again off the grid
    task automatic stop(bit high);
        if (high) @(posedge CLK);
        else @(negedge CLK);
        clk_on = 1'b0;
    endtask

    task automatic restart(int periods);
        #(periods * T + 7) clk_on = 1'b1;
    endtask

    // OV set to v ns into the next phase of CLK at the level `high`
    task automatic ov_at(bit high, int ns, bit v);
        into(high, ns);
        OV = v;
    endtask

    // OV rising and falling across both phases of CLK, held 1 to 3 periods each time
    task automatic ov_sweep();
        for (int ns = 1; ns < TH; ns += 4) begin
            ov_at(1, ns, 1); falls(3);
            ov_at(0, ns, 0); falls(2);
            ov_at(0, ns, 1); falls(1);
            ov_at(1, ns, 0); falls(2);
        end
    endtask

    // the clock held at a level for 20 periods (the timer's 1 us), LOST raised, the clock back
    // 3 periods later, LOST falling ns after its first level change (ns off the 25 ns grid)
    task automatic lose(bit high, int ns);
        stop(high);
        #(20 * T + 3) LOST = 1'b1;
        restart(3);
        @(CLK);
        #ns LOST = 1'b0;
    endtask

    // LOST high with the clock running, from ns into a phase of CLK at `high`, for about n
    // periods, falling ns2 after a level change of CLK
    task automatic lost_pulse(bit high, int ns, int n, int ns2);
        into(high, ns);
        LOST = 1'b1;
        #(n * T);
        @(CLK);
        #ns2 LOST = 1'b0;
    endtask

    initial begin
        // Reset test: the flops start unknown; the clock runs with PD low; PD rises in a CLK-low
        // phase (cutting clk_n's pulse) and holds.
        start("reset_unknown_start");
        falls(3);
        #10 PD = 1'b1;
        falls(4);

        start("wake_ssdone_holds");      // K as set, end to end, and held for two more counts
        wake(1, 7, 3 * 2 ** K + 10);
        sleep(0, 10, 3);                 // PD ends a CKPUMP pulse and clears SSDONE

        start("wake_clk_low");           // PD falls with CLK low: clk_n rises with the release
        wake(0, 12, DONE + 4);
        sleep(1, 5, 2);

        start("pd_one_period_clk_high");
        wake(1, 3, DONE + 3);
        into(1, 3);
        pulse(T);
        falls(DONE + 3);
        start("pd_one_period_clk_low");
        into(0, 15);
        pulse(T);
        falls(DONE + 3);
        sleep(1, 8, 2);

        start("pd_many_periods");
        wake(1, 4, DONE + 3);
        sleep(1, 20, 20);
        wake(1, 4, DONE + 3);
        sleep(0, 4, 1);

        start("pd_short_clk_high");      // pulses inside CLK-high phases: no clk_n edge of their own
        wake(1, 5, 1);
        into(1, 2);  pulse(1);           // between the synchroniser's edges
        falls(1);
        into(1, 2);  pulse(20);
        falls(10);
        into(1, 12); pulse(3);           // while counting
        falls(DONE + 2);
        into(1, 10); pulse(10);          // after SSDONE
        falls(DONE + 2);
        sleep(1, 6, 1);

        start("pd_short_clk_low");       // pulses inside CLK-low phases: they cut clk_n's pulse
        wake(0, 5, 1);
        into(0, 2);  pulse(1);
        falls(1);
        into(0, 2);  pulse(20);
        falls(10);
        into(0, 12); pulse(3);
        falls(DONE + 2);
        into(0, 10); pulse(10);
        falls(DONE + 2);
        sleep(0, 6, 1);

        start("pd_mid_count");
        wake(1, 9, 2 + 2 ** (K - 1));
        sleep(1, 9, 2);
        wake(1, 9, 2 + 2 ** (K - 1) + 1);
        sleep(0, 9, 2);

        start("pd_just_before_ssdone");  // PD falls in a high phase, so the n-th fall is edge n
        wake(1, 5, DONE - 1);
        #(T - 1) PD = 1'b1;              // 1 ns before the edge that would raise SSDONE
        falls(2);
        wake(1, 5, DONE - 1);
        #(TH + 5) PD = 1'b1;             // in the high phase before it
        falls(2);
        wake(1, 5, DONE);
        #1 PD = 1'b1;                    // 1 ns after it
        falls(2);

        start("pd_fall_phase_sweep");    // the release edge with PD falling across the period
        for (int ns = 1; ns < TH; ns += 5) begin
            wake(1, ns, 5);
            sleep(0, ns, 1);
            wake(0, ns, 5);
            sleep(1, ns, 1);
        end

        start("clk_stop_high_counting");
        wake(1, 5, 2 ** (K - 1));
        stop(1);
        restart(10);
        falls(DONE);
        sleep(1, 5, 1);

        start("clk_stop_low_counting");  // clk_n held high: CKPUMP holds its pulse
        wake(1, 5, 2 ** (K - 1));
        stop(0);
        restart(10);
        falls(DONE);
        sleep(1, 5, 1);

        start("clk_stop_before_release");
        wake(1, 5, 1);
        stop(1);
        restart(5);
        falls(1);
        stop(0);                         // held low on the release edge
        restart(5);
        falls(DONE);
        sleep(1, 5, 1);

        start("clk_stop_high_pd");
        wake(1, 5, 20);
        stop(1);
        #(2 * T + 3) PD = 1'b1;
        #(3 * T) PD = 1'b0;
        restart(3);
        falls(DONE + 3);
        sleep(1, 5, 1);

        start("clk_stop_low_pd");        // PD falls with CLK held low: clk_n rises and stays high
        wake(1, 5, 20);
        stop(0);
        #(2 * T + 3) PD = 1'b1;
        #(3 * T) PD = 1'b0;
        restart(3);
        falls(DONE + 3);
        sleep(1, 5, 1);

        start("clk_stop_in_pd");         // PD falls while the clock is held, then the clock starts
        stop(1);
        #(T + 3) PD = 1'b0;
        restart(3);
        falls(DONE + 2);
        sleep(1, 5, 1);
        stop(0);
        #(T + 3) PD = 1'b0;
        restart(3);
        falls(DONE + 2);
        sleep(1, 5, 1);

        start("clk_stop_after_ssdone");  // SSDONE holds through a held clock; PD while held low
        wake(1, 5, DONE + 2);
        stop(1);
        restart(20);
        falls(5);
        stop(0);
        #(3 * T + 3) PD = 1'b1;
        restart(2);
        falls(3);

        // ---- OV: pulse skipping -----------------------------------------------------------
        start("ov_before_run");          // OV high through PD and the release: no pulse at all
        OV = 1'b1;
        sleep(1, 5, 2);
        wake(1, 5, 12);
        ov_at(1, 7, 0);                  // pulses from the second edge on; the count unmoved
        falls(DONE);
        ov_at(0, 9, 1);                  // OV high when PD rises, and when PD falls
        sleep(1, 5, 3);
        wake(0, 11, 6);
        ov_at(0, 3, 0);
        falls(DONE);
        sleep(1, 5, 1);

        start("ov_phases_counting");     // OV edges across both phases while the count runs
        wake(1, 5, 4);
        ov_sweep();
        falls(DONE);
        start("ov_phases_regulation");   // the same with SSDONE high
        ov_sweep();
        falls(3);

        start("ov_short_pulses");        // shorter than a phase: skip only if a clk_n edge takes it
        into(1, 3);  OV = 1'b1; #5 OV = 1'b0;  falls(2);   // inside a CLK-high phase
        into(0, 3);  OV = 1'b1; #5 OV = 1'b0;  falls(2);   // inside a CLK-low phase
        into(1, 20); OV = 1'b1; #10 OV = 1'b0; falls(2);   // across a CLK fall: one skip
        into(0, 20); OV = 1'b1; #10 OV = 1'b0; falls(2);   // across a CLK rise: none
        start("ov_long_and_toggling");   // 20 periods skipped, then every other pulse
        ov_at(1, 6, 1); falls(20);
        ov_at(1, 6, 0); falls(3);
        repeat (12) begin
            ov_at(1, 6, ~OV);
        end
        ov_at(0, 4, 0); falls(3);
        sleep(0, 5, 1);

        // ---- LOST: the clock-loss timer's reset ---------------------------------------------
        start("lost_mid_count_clk_high");
        wake(1, 5, 2 ** (K - 1));
        lose(1, 3);
        falls(DONE + 3);
        start("lost_mid_count_clk_low"); // with CLK held low a pump pulse is passing when LOST rises
        falls(2 ** (K - 1));
        lose(0, 4);
        falls(DONE + 3);
        start("lost_regulation_clk_high");
        lose(1, 6);
        falls(DONE + 3);
        start("lost_regulation_clk_low");
        lose(0, 8);
        falls(DONE + 3);
        start("lost_release_late");      // the timer slow to release: LOST falls after a second edge
        lose(1, 32);
        falls(DONE + 3);
        lose(0, 44);
        falls(DONE + 3);
        start("lost_before_release");    // between PD falling and the synchroniser's release
        sleep(1, 5, 2);
        wake(1, 5, 1);
        lose(1, 5);
        falls(DONE + 3);
        start("lost_pulse_running");     // LOST with the clock running, at both phases
        lost_pulse(1, 9, 3, 2);
        falls(2 ** (K - 1));
        lost_pulse(0, 9, 2, 13);
        falls(DONE + 2);
        lost_pulse(1, 1, 1, 21);
        falls(3);
        lost_pulse(0, 24, 1, 1);
        falls(DONE + 2);
        start("lost_with_ov");           // OV high when LOST rises: ovs cleared with the rest
        ov_at(1, 5, 1); falls(2);
        lose(1, 3);
        falls(4);
        ov_at(0, 5, 0);
        falls(DONE);
        start("lost_with_pd");           // PD rises while LOST is high, LOST falls in PD
        stop(1);
        #(20 * T + 3) LOST = 1'b1;
        #(2 * T) PD = 1'b1;
        restart(3);
        @(CLK);
        #3 LOST = 1'b0;
        falls(3);
        wake(1, 5, DONE + 2);
        start("lost_pd_falls_under");    // PD falls while LOST is high: the count waits for LOST
        sleep(1, 5, 2);
        stop(0);
        #(5 * T + 3) LOST = 1'b1;
        #(3 * T) PD = 1'b0;
        restart(3);
        @(CLK);
        #7 LOST = 1'b0;
        falls(DONE + 3);
        start("lost_and_pd_together");   // PD and LOST both high with the clock running; PD first down
        into(1, 8); LOST = 1'b1;
        #(T) PD = 1'b1;
        falls(2);
        into(0, 6); PD = 1'b0;
        falls(3);
        into(1, 6); LOST = 1'b0;
        falls(DONE + 2);
        sleep(1, 5, 1);

        // ---- HOLD: the skip and the clear together ------------------------------------------
        start("hold_pd_in_skip");        // PD rises while pulses are skipped, at both phases:
        wake(1, 5, DONE + 2);            // HOLD stays high through the clear, with no low glitch
        ov_at(1, 4, 1); falls(3);
        sleep(1, 9, 3);
        wake(1, 9, 6);                   // OV still high at the release: HOLD never falls
        ov_at(0, 7, 0); falls(3);
        ov_at(0, 7, 1); falls(3);
        sleep(0, 9, 3);
        wake(0, 9, 6);
        ov_at(1, 7, 0); falls(DONE);
        start("hold_lost_in_skip");      // LOST rises while pulses are skipped, clock held either way
        ov_at(1, 4, 1); falls(2);
        lose(1, 3);
        falls(4);
        lose(0, 6);
        falls(4);
        ov_at(0, 5, 0);
        falls(3);
        start("hold_lost_pulse_in_skip"); // LOST with the clock running, OV high, at both phases
        ov_at(0, 4, 1); falls(2);
        lost_pulse(1, 9, 2, 2);
        falls(3);
        lost_pulse(0, 9, 2, 13);
        falls(3);
        ov_at(1, 5, 0);
        falls(DONE + 2);
        start("hold_one_period");        // OV taken at one edge only: HOLD high for one period
        ov_at(1, 20, 1); #10 OV = 1'b0;
        falls(3);
        sleep(1, 5, 1);

        start("final_wake");
        wake(1, 5, DONE + 2);
        tally_race();
        $display("note: PD fell with CLK low and the design took that edge %0d times, and not %0d times",
                 taken, not_taken);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end
endmodule
