// Reset test of the wake-up sequencer, whose flops start unknown (no initial values).

`timescale 1ns / 1ps

module tb_reset;
    localparam real T_CLK = 5000.0;       // 200 kHz

    // DEVICE A
    // EN low from time 0 (no edge at all) with the clock running, so the flops are cleared by clock
    // edges seen with EN low. clk_ok stays high.
    logic clk_a = 1'b0, en_a = 1'b0, ok_a = 1'b1;
    wire  bias_a, chop_a, run_a, ready_a, m_bias_a, m_chop_a, m_run_a, m_ready_a;
    sequencer dut_a (.clk(clk_a), .en(en_a), .clk_ok(ok_a), .bias_en(bias_a), .chop_ck(chop_a), .run(run_a),
                     .ready(ready_a));
    seq_model ref_a (.clk(clk_a), .en(en_a), .clk_ok(ok_a), .bias_en(m_bias_a), .chop_ck(m_chop_a), .run(m_run_a),
                     .ready(m_ready_a));
    always #(T_CLK / 2) clk_a = ~clk_a;

    // DEVICE B
    // EN and clk_ok unknown for 1 ns (pins not yet driven), then EN low, with the clock held low until after
    // EN rises, so only the asynchronous clear acts. EN low from time 0 with the clock stopped is not tested,
    // because an event-driven simulator models the asynchronous clear on EN's edge, not on its level.
    logic clk_b = 1'b0, en_b = 1'bx, ok_b = 1'bx, run_clk_b = 1'b0;
    wire  bias_b, chop_b, run_b, ready_b, m_bias_b, m_chop_b, m_run_b, m_ready_b;
    sequencer dut_b (.clk(clk_b), .en(en_b), .clk_ok(ok_b), .bias_en(bias_b), .chop_ck(chop_b), .run(run_b),
                     .ready(ready_b));
    seq_model ref_b (.clk(clk_b), .en(en_b), .clk_ok(ok_b), .bias_en(m_bias_b), .chop_ck(m_chop_b), .run(m_run_b),
                     .ready(m_ready_b));
    always #(T_CLK / 2) if (run_clk_b) clk_b = ~clk_b;

    // DEVICE C
    // EN low from time 0 with clk_ok unknown until 3 ns, then clock losses: one in the clamp, one in run and
    // a second one during the recount that follows, with clk_ok driven as the flag drives it (low 20 us after
    // the last rising edge while run is high, high 0.5 us after the first rising edge back).
    logic clk_c = 1'b0, en_c = 1'b0, ok_c = 1'bx, run_clk_c = 1'b1;
    wire  bias_c, chop_c, run_c, ready_c, m_bias_c, m_chop_c, m_run_c, m_ready_c;
    sequencer dut_c (.clk(clk_c), .en(en_c), .clk_ok(ok_c), .bias_en(bias_c), .chop_ck(chop_c), .run(run_c),
                     .ready(ready_c));
    seq_model ref_c (.clk(clk_c), .en(en_c), .clk_ok(ok_c), .bias_en(m_bias_c), .chop_ck(m_chop_c), .run(m_run_c),
                     .ready(m_ready_c));
    always #(T_CLK / 2) if (run_clk_c) clk_c = ~clk_c;

    int checks = 0, bad = 0, ready_seen_a = 0, ready_seen_b = 0, ready_seen_c = 0;
    int chop_seen_a = 0, chop_seen_b = 0, chop_seen_c = 0, ready_drops_c = 0;

    // CHECKER
    // Every output must be a known 0 while EN is low, and then follow the model with no unknown output.
    task automatic check(string name, logic en, logic b, logic c, logic u, logic r,
                         logic mb, logic mc, logic mu, logic mr);
        if (en === 1'bx) return;          // B before its pin is driven
        checks++;
        if (en === 1'b0) begin
            if ({b, c, u, r} !== 4'b0000) begin
                bad++;
                if (bad <= 10) $display("%t %s: EN low but bias_en %b chop_ck %b run %b ready %b", $realtime, name, b, c, u, r);
            end
        end else if ((^{b, c, u, r}) === 1'bx || {b, c, u, r} !== {mb, mc, mu, mr}) begin
            bad++;
            if (bad <= 10) $display("%t %s: bias_en %b chop_ck %b run %b ready %b, model %b %b %b %b",
                                    $realtime, name, b, c, u, r, mb, mc, mu, mr);
        end
    endtask

    task automatic check_all();
        check("A", en_a, bias_a, chop_a, run_a, ready_a, m_bias_a, m_chop_a, m_run_a, m_ready_a);
        check("B", en_b, bias_b, chop_b, run_b, ready_b, m_bias_b, m_chop_b, m_run_b, m_ready_b);
        check("C", en_c, bias_c, chop_c, run_c, ready_c, m_bias_c, m_chop_c, m_run_c, m_ready_c);
    endtask

    // 10 ps after every edge of any bench's clock, EN or clk_ok, and every 100 ns.
    always @(clk_a or en_a or clk_b or en_b or ok_b or clk_c or en_c or ok_c) begin #0.01; check_all(); end
    initial begin #0.01; check_all(); forever begin #100; check_all(); end end

    always @(posedge m_ready_a) ready_seen_a++;
    always @(posedge m_ready_b) ready_seen_b++;
    always @(posedge m_ready_c) ready_seen_c++;
    always @(negedge m_ready_c) if (m_run_c) ready_drops_c++;
    always @(posedge m_chop_a)  chop_seen_a++;
    always @(posedge m_chop_b)  chop_seen_b++;
    always @(posedge m_chop_c)  chop_seen_c++;

    // Device C's clock stops just after an edge of the given level for the given time, and clk_ok follows
    // as the flag gives it.
    task automatic lose_clock_c(logic level, real ns);
        if (level) @(posedge clk_c); else @(negedge clk_c);
        #0.5 run_clk_c = 1'b0;
        if (run_c === 1'b1 && ns > 20000.0) begin
            #(20000.0 - 0.5) ok_c = 1'b0;
            #(ns - 20000.0 + 0.5);
        end else begin
            #(ns);
        end
        run_clk_c = 1'b1;
        @(posedge clk_c);
        #500 ok_c = 1'b1;
    endtask

    // STIMULUS
    initial begin
        #1 en_b = 1'b0; ok_b = 1'b1;                 // B: pins driven, EN low
        #2 ok_c = 1'b1;                              // C: clk_ok driven
        #(T_CLK * 4.3) en_a = 1'b1;                  // A: EN rises after 4 clocks low
        #(T_CLK * 1.7) en_b = 1'b1;                  // B: EN rises, clock still stopped
        #(T_CLK * 0.6) run_clk_b = 1'b1;             // B: clock starts
        #(T_CLK * 25);                               // A and B past ready and chopping
        en_a = 1'b0; en_b = 1'b0;

        #(T_CLK * 0.3) en_c = 1'b1;                  // C: EN rises
        repeat (8) @(posedge clk_c);
        lose_clock_c(1'b0, 31000.3);                 // C: loss in the clamp
        repeat (15) @(posedge clk_c);                // C: past run and ready
        lose_clock_c(1'b0, 40000.3);                 // C: loss in run
        repeat (6) @(posedge clk_c);
        lose_clock_c(1'b1, 40000.3);                 // C: a second loss during the recount
        repeat (20) @(posedge clk_c);                // C: ready back
        #(T_CLK * 0.3) en_c = 1'b0;
        #(T_CLK * 3);
        if (ready_seen_a != 1 || ready_seen_b != 1 || chop_seen_a < 3 || chop_seen_b < 3
                || ready_seen_c != 2 || ready_drops_c != 1 || chop_seen_c < 30) begin
            $display("reset test did not reach its states: ready %0d %0d %0d, ready drops in run C %0d, chop_ck pulses %0d %0d %0d",
                     ready_seen_a, ready_seen_b, ready_seen_c, ready_drops_c, chop_seen_a, chop_seen_b, chop_seen_c);
            bad++;
        end
        $display("reset: %0d checks; model ready rises A %0d B %0d C %0d, ready drops in run C %0d, chop_ck pulses A %0d B %0d C %0d",
                 checks, ready_seen_a, ready_seen_b, ready_seen_c, ready_drops_c, chop_seen_a, chop_seen_b, chop_seen_c);
        // the result line that tb/run_logic.sh reads
        $display("RESULT unknown_or_wrong = %0d", bad);
        $finish;
    end
endmodule
