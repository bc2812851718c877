// Reset test of the wake-up sequencer, whose flops start unknown (no initial values).

`timescale 1ns / 1ps

module tb_reset;
    localparam real T_CLK = 5000.0;       // 200 kHz

    // DEVICE A
    // EN low from time 0 (no edge at all) with the clock running, so the flops are cleared by clock
    // edges seen with EN low.
    logic clk_a = 1'b0, en_a = 1'b0;
    wire  bias_a, chop_a, ready_a, m_bias_a, m_chop_a, m_ready_a;
    sequencer dut_a (.clk(clk_a), .en(en_a), .bias_en(bias_a), .chop_ck(chop_a), .ready(ready_a));
    seq_model ref_a (.clk(clk_a), .en(en_a), .bias_en(m_bias_a), .chop_ck(m_chop_a), .ready(m_ready_a));
    always #(T_CLK / 2) clk_a = ~clk_a;

    // DEVICE B
    // EN unknown for 1 ns (pin not yet driven), then low, with the clock held low until after EN rises,
    // so only the asynchronous clear acts. EN low from time 0 with the clock stopped is not tested,
    // because an event-driven simulator models the asynchronous clear on EN's edge, not on its level.
    logic clk_b = 1'b0, en_b = 1'bx, run_b = 1'b0;
    wire  bias_b, chop_b, ready_b, m_bias_b, m_chop_b, m_ready_b;
    sequencer dut_b (.clk(clk_b), .en(en_b), .bias_en(bias_b), .chop_ck(chop_b), .ready(ready_b));
    seq_model ref_b (.clk(clk_b), .en(en_b), .bias_en(m_bias_b), .chop_ck(m_chop_b), .ready(m_ready_b));
    always #(T_CLK / 2) if (run_b) clk_b = ~clk_b;

    int checks = 0, bad = 0, ready_seen_a = 0, ready_seen_b = 0, chop_seen_a = 0, chop_seen_b = 0;

    // CHECKER
    // Every output must be a known 0 while EN is low, and then follow the model with no unknown output.
    task automatic check(string name, logic en, logic b, logic c, logic r,
                         logic mb, logic mc, logic mr);
        if (en === 1'bx) return;          // B before its pin is driven
        checks++;
        if (en === 1'b0) begin
            if ({b, c, r} !== 3'b000) begin
                bad++;
                if (bad <= 10) $display("%t %s: EN low but bias_en %b chop_ck %b ready %b", $realtime, name, b, c, r);
            end
        end else if ((^{b, c, r}) === 1'bx || {b, c, r} !== {mb, mc, mr}) begin
            bad++;
            if (bad <= 10) $display("%t %s: bias_en %b chop_ck %b ready %b, model %b %b %b",
                                    $realtime, name, b, c, r, mb, mc, mr);
        end
    endtask

    task automatic check_all();
        check("A", en_a, bias_a, chop_a, ready_a, m_bias_a, m_chop_a, m_ready_a);
        check("B", en_b, bias_b, chop_b, ready_b, m_bias_b, m_chop_b, m_ready_b);
    endtask

    // 10 ps after every edge of either bench's clock or EN, and every 100 ns.
    always @(clk_a or en_a or clk_b or en_b) begin #0.01; check_all(); end
    initial begin #0.01; check_all(); forever begin #100; check_all(); end end

    always @(posedge m_ready_a) ready_seen_a++;
    always @(posedge m_ready_b) ready_seen_b++;
    always @(posedge m_chop_a)  chop_seen_a++;
    always @(posedge m_chop_b)  chop_seen_b++;

    // STIMULUS
    initial begin
        #1 en_b = 1'b0;                              // B: pin driven low
        #(T_CLK * 4.3) en_a = 1'b1;                  // A: EN rises after 4 clocks low
        #(T_CLK * 1.7) en_b = 1'b1;                  // B: EN rises, clock still stopped
        #(T_CLK * 0.6) run_b = 1'b1;                 // B: clock starts
        #(T_CLK * 25);                               // both past ready and chopping
        en_a = 1'b0; en_b = 1'b0;
        #(T_CLK * 3);
        if (ready_seen_a != 1 || ready_seen_b != 1 || chop_seen_a < 3 || chop_seen_b < 3) begin
            $display("reset test did not reach run: ready %0d %0d, chop_ck pulses %0d %0d",
                     ready_seen_a, ready_seen_b, chop_seen_a, chop_seen_b);
            bad++;
        end
        $display("reset: %0d checks; model ready rises A %0d B %0d, chop_ck pulses A %0d B %0d",
                 checks, ready_seen_a, ready_seen_b, chop_seen_a, chop_seen_b);
        // the result line that tb/run_logic.sh reads
        $display("RESULT unknown_or_wrong = %0d", bad);
        $finish;
    end
endmodule
