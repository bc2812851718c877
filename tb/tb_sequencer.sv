// Self-checking testbench of the wake-up sequencer against its behavioural model (tb/seq_model.sv).

`timescale 1ns / 1ps

module tb_sequencer;
    localparam real T_CLK = 5000.0;       // 200 kHz
    localparam int  N_SEGMENTS = 600;
    localparam int  SYNC_CLAMP = 18;      // clocks from en to ready, see the model

    logic clk    = 1'b0;
    logic en     = 1'b0;
    logic clk_ok = 1'b1;
    bit   clk_on = 1;                             // the bench clock runs; cleared to stop it at its level
    wire  bias_en, chop_ck, run, ready;           // device under test
    wire  m_bias_en, m_chop_ck, m_run, m_ready;   // model

    sequencer dut (.clk(clk), .en(en), .clk_ok(clk_ok), .bias_en(bias_en), .chop_ck(chop_ck), .run(run), .ready(ready));
    seq_model ref_model (.clk(clk), .en(en), .clk_ok(clk_ok), .bias_en(m_bias_en), .chop_ck(m_chop_ck), .run(m_run),
                         .ready(m_ready));

    always #(T_CLK / 2) if (clk_on) clk = ~clk;

    // CLOCK MONITOR
    // clk_ok as the macro's flag drives it from the sequencer's own outputs: low trip_ns after the last rising
    // edge of chop_ck (or run's rise) while run is high, high again recover_ns after the first rising edge
    // back, and high whenever run is low. Both delays are drawn for each segment: the flag trips after 10 to
    // 30 us and recovers within the clock's high time.
    real trip_ns = 20000.0, recover_ns = 500.0;
    int  watch = 0;                               // identifies the last reset of the timer

    task automatic arm(int id);
        #(trip_ns);
        if (id == watch && run === 1'b1) clk_ok = 1'b0;
    endtask

    task automatic recover();
        #(recover_ns);
        if (run === 1'b1) clk_ok = 1'b1;
    endtask

    always @(posedge chop_ck or posedge run) begin
        watch++;
        fork arm(watch); join_none
    end

    always @(posedge chop_ck) if (clk_ok === 1'b0) fork recover(); join_none

    always @(negedge run) clk_ok = 1'b1;

    // CHECKER
    // Every output is compared with the model 10 ps after every clk and en edge and at a 250 ns strobe.
    // An unknown output counts as a mismatch.
    int checks = 0, mism_bias = 0, mism_chop = 0, mism_run = 0, mism_ready = 0, unknown = 0;
    int ready_rises = 0, chop_pulses = 0, drops_in_run = 0;

    task automatic compare();
        checks++;
        if ((^{bias_en, chop_ck, run, ready}) === 1'bx) unknown++;   // any bit x or z
        if (bias_en !== m_bias_en) begin
            mism_bias++;
            if (mism_bias <= 5) $display("%t bias_en %b, model %b", $realtime, bias_en, m_bias_en);
        end
        if (chop_ck !== m_chop_ck) begin
            mism_chop++;
            if (mism_chop <= 5) $display("%t chop_ck %b, model %b", $realtime, chop_ck, m_chop_ck);
        end
        if (run !== m_run) begin
            mism_run++;
            if (mism_run <= 5) $display("%t run %b, model %b", $realtime, run, m_run);
        end
        if (ready !== m_ready) begin
            mism_ready++;
            if (mism_ready <= 5) $display("%t ready %b, model %b", $realtime, ready, m_ready);
        end
    endtask

    always @(clk)    begin #0.01; compare(); end
    always @(en)     begin #0.01; compare(); end
    always @(clk_ok) begin #0.01; compare(); end
    initial forever begin #250; compare(); end

    // The clock gate may change only while clk is low (no runt pulse on
    // chop_ck). A zero-delay simulation cannot show the runt itself, so this
    // one check looks at the RTL's gate flop by name (dut.gate).
    int gate_in_clk_high = 0;
    always @(dut.gate) if (en === 1'b1 && clk !== 1'b0) begin
        gate_in_clk_high++;
        if (gate_in_clk_high <= 5) $display("%t gate changed while clk is high", $realtime);
    end

    // COVERAGE
    // The bench must reach ready and chopping, drop en while running, lose the clock in run (ready falls and
    // returns while run stays high) and lose it again during a recount.
    int n_kind[9];
    int losses_in_run = 0, ready_returns = 0, losses_in_recount = 0;
    bit lost = 0;                          // ready dropped by a loss since run rose
    always @(negedge clk_ok) if (m_run) begin
        losses_in_run++;
        if (lost) losses_in_recount++;
        lost = 1;
    end
    always @(posedge m_ready) if (lost) begin
        ready_returns++;
        lost = 0;
    end
    always @(negedge m_run) lost = 0;
    bit m_chop_ck_seen = 0;               // chop_ck pulsed since en last rose
    always @(posedge m_ready)  ready_rises++;
    always @(posedge m_chop_ck) chop_pulses++;
    always @(en) if (en === 1'b0 && m_chop_ck_seen) drops_in_run++;
    always @(posedge m_chop_ck) m_chop_ck_seen = 1;
    always @(posedge en) m_chop_ck_seen = 0;

    // STIMULUS
    // en follows fixed-seed random patterns. It never changes within 0.1 ns of a clk edge, because the
    // zero-delay RTL has no setup window and a real synchroniser's one-clock uncertainty at such an
    // instant is outside what this bench predicts.
    int seed = 20240611;                  // fixed seed: the same patterns every run

    function automatic int rnd(int lo, int hi);   // uniform in [lo, hi]
        int r;
        r = $random(seed) & 32'h7fff_ffff;
        return lo + (r % (hi - lo + 1));
    endfunction

    // Wait to a random phase of the clock, at least 0.1 ns from either edge.
    task automatic random_phase();
        @(posedge clk);
        #(0.1 + rnd(0, 49998) * 0.1);
    endtask

    // Wait to within 0.1-20 ns of a clk edge (before or after, rising or falling).
    task automatic near_edge();
        real d;
        d = 0.1 + rnd(0, 199) * 0.1;
        if (rnd(0, 1)) @(posedge clk); else @(negedge clk);
        if (rnd(0, 1)) #(d);                  // just after the edge
        else           #(T_CLK / 2 - d);      // just before the next edge
    endtask

    task automatic clocks(int n);
        repeat (n) @(posedge clk);
    endtask

    // Stop the clock just after an edge, low or high, and start it again on its grid. A loss that trips the
    // flag lasts at least 5 us longer than trip_ns and one that does not at least 5 us shorter, so that clk_ok
    // never changes near an edge (the model, like the bench's en, has no setup window).
    task automatic stop_clock(bit trips);
        real ns;
        ns = trips ? trip_ns + 5000.0 + rnd(0, 4000) * 10.0 : rnd(0, int'(trip_ns / 10.0) - 1000) * 10.0;
        if (rnd(0, 1)) @(posedge clk); else @(negedge clk);
        #0.5 clk_on = 0;
        #(ns + 0.3) clk_on = 1;
    endtask

    task automatic draw_flag();
        trip_ns    = 10000.0 + rnd(0, 2000) * 10.0;
        recover_ns = 100.0 + rnd(0, 200) * 10.0;
    endtask

    int kind;
    initial begin
        foreach (n_kind[k]) n_kind[k] = 0;
        #(T_CLK * 3.3);
        for (int s = 0; s < N_SEGMENTS; s++) begin
            kind = rnd(0, 8);
            draw_flag();
            n_kind[kind]++;
            case (kind)
                0: begin  // pulse shorter than (or just at) the clamp
                    random_phase(); en = 1;
                    clocks(rnd(0, SYNC_CLAMP)); random_phase(); en = 0;
                end
                1: begin  // longer than the clamp: ready and chopping
                    random_phase(); en = 1;
                    clocks(rnd(SYNC_CLAMP + 1, 60)); random_phase(); en = 0;
                end
                2: begin  // dropped during run and re-asserted within a clock
                    random_phase(); en = 1;
                    clocks(rnd(SYNC_CLAMP + 2, 40)); random_phase(); en = 0;
                    #(rnd(1, 4900)); en = 1;
                    clocks(rnd(10, 40)); random_phase(); en = 0;
                end
                3: begin  // rise and fall near clk edges, around the clamp's end
                    near_edge(); en = 1;
                    clocks(rnd(SYNC_CLAMP - 2, SYNC_CLAMP + 3)); near_edge(); en = 0;
                end
                4: begin  // 1 ns glitches: low during run, high while off
                    random_phase(); en = 1;
                    clocks(rnd(SYNC_CLAMP + 1, 30)); random_phase();
                    en = 0; #1; en = 1;
                    clocks(rnd(5, 25)); random_phase(); en = 0;
                    clocks(2); random_phase(); en = 1; #1; en = 0;
                end
                5: begin  // re-asserted near an edge while still clamped
                    near_edge(); en = 1;
                    clocks(rnd(1, 12)); near_edge(); en = 0;
                    #(rnd(1, 3000) * 0.1); en = 1;
                    clocks(rnd(SYNC_CLAMP, 30)); near_edge(); en = 0;
                end
                6: begin  // clock lost in run, long or short, then en dropped in run or during the loss
                    random_phase(); en = 1;
                    clocks(rnd(SYNC_CLAMP + 1, 30));
                    if (rnd(0, 3) == 0) begin
                        fork stop_clock(1); join_none
                        #(trip_ns + rnd(0, 5000)); en = 0;
                        wait (clk_on);
                    end else begin
                        stop_clock(rnd(0, 2) != 0);
                        clocks(rnd(1, 30)); random_phase(); en = 0;
                    end
                end
                7: begin  // clock lost in the clamp: run and ready come later by the loss
                    random_phase(); en = 1;
                    clocks(rnd(0, SYNC_CLAMP - 1));
                    stop_clock(rnd(0, 1));
                    clocks(rnd(SYNC_CLAMP + 1, 30)); random_phase(); en = 0;
                end
                default: begin  // a second loss during the recount after a first
                    random_phase(); en = 1;
                    clocks(rnd(SYNC_CLAMP + 1, 25));
                    stop_clock(1);
                    clocks(rnd(1, SYNC_CLAMP - 1));
                    stop_clock(1);
                    clocks(rnd(SYNC_CLAMP + 1, 30)); random_phase(); en = 0;
                end
            endcase
            clocks(rnd(1, 4));
            random_phase();
        end
        clocks(2);

        // The bench must have exercised the sequence, else it proves nothing.
        if (ready_rises < 100 || chop_pulses < 1000 || drops_in_run < 100 || losses_in_run < 50
                || ready_returns < 30 || losses_in_recount < 30) begin
            $display("bench coverage too low: ready rises %0d, chop pulses %0d, drops in run %0d, losses in run %0d, ready returns %0d, losses in a recount %0d",
                     ready_rises, chop_pulses, drops_in_run, losses_in_run, ready_returns, losses_in_recount);
            mism_ready++;
        end
        $display("bench: %0d segments, %0d checks, model ready rises %0d, chop_ck pulses %0d, drops in run %0d",
                 N_SEGMENTS, checks, ready_rises, chop_pulses, drops_in_run);
        $display("bench: clock losses in run %0d, ready returns %0d, losses in a recount %0d",
                 losses_in_run, ready_returns, losses_in_recount);
        $display("bench: segments by kind %0d %0d %0d %0d %0d %0d %0d %0d %0d",
                 n_kind[0], n_kind[1], n_kind[2], n_kind[3], n_kind[4], n_kind[5], n_kind[6], n_kind[7], n_kind[8]);
        $display("bench: mismatches bias_en %0d, chop_ck %0d, run %0d, ready %0d; unknown outputs %0d; gate changes with clk high %0d",
                 mism_bias, mism_chop, mism_run, mism_ready, unknown, gate_in_clk_high);
        // Unknown outputs are already mismatches (the model is never unknown), so they are not added a
        // second time. tb/run_logic.sh reads this line.
        $display("RESULT mismatches = %0d", mism_bias + mism_chop + mism_run + mism_ready + gate_in_clk_high);
        $finish;
    end
endmodule
