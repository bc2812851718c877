// Wake-up sequencer: bias first, a clamp of 16 clocks, then run and the chopper clock, with READY dropped while the clock is lost.

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en,
    input  logic clk_ok,
    output logic bias_en,
    output logic chop_ck,
    output logic run,
    output logic ready
);
    logic done;      // clamp over: drives run
    logic gate;      // clock gate, changes on the falling edge of clk only
    logic ok_n;      // en and clk_ok: their fall restarts the count behind ready
    logic settled;   // recount over: ready may rise

    // Clamp: en low clears it at once.
    sync_count clamp (.clk(clk), .clear_n(en), .done(done));

    // Clock gate: clocked on the falling edge, so it opens and closes while clk
    // is low and chop_ck only ever carries whole clock pulses. A lost clock
    // leaves it open, so chopping resumes with the first edge back.
    always_ff @(negedge clk or negedge en) begin
        if (!en) gate <= 1'b0;
        else     gate <= done;
    end

    // RECOUNT
    // clk_ok falls with no clock running, so it clears the recount at once;
    // it rises within the high time after the first rising edge back, well
    // clear of the next edge. From en's rise the recount runs beside the clamp
    // and ends on the same edge.
    assign ok_n = en & clk_ok;
    sync_count recount (.clk(clk), .clear_n(ok_n), .done(settled));

    // Outputs are ANDed with en, so they are known 0 while en is low, even before the
    // flops have been cleared (DVDD rising with EN low).
    assign bias_en = en;
    assign run     = en & done;
    assign ready   = en & done & clk_ok & settled;
    assign chop_ck = en & gate & clk;
endmodule

// Two-flop synchroniser of clear_n's release, then CLOCKS rising edges; clear_n low clears it at once.
module sync_count #(
    parameter int CLOCKS = 16
) (
    input  logic clk,
    input  logic clear_n,
    output logic done
);
    logic [1:0] sync;
    logic [3:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) sync <= 2'b00;
        else          sync <= {sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            count <= '0;
            done  <= 1'b0;
        end else if (sync[1] && !done) begin
            count <= count + 4'd1;
            if (count == 4'(CLOCKS - 1)) done <= 1'b1;
        end
    end
endmodule
