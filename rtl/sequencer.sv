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
    localparam int CLAMP_CLOCKS = 16;

    logic [1:0] sync;      // two-flop synchroniser of en
    logic [3:0] count;     // clamp clocks counted after the synchroniser
    logic       done;      // clamp over: drives run
    logic       gate;      // clock gate, changes on the falling edge of clk only
    logic       ok_n;      // en and clk_ok: their fall restarts the count behind ready
    logic [1:0] ok_sync;   // two-flop synchroniser of ok_n
    logic [3:0] recount;   // clocks counted since the clock came back
    logic       settled;   // recount over: ready may rise

    // Synchroniser: en low clears both flops at once.
    always_ff @(posedge clk or negedge en) begin
        if (!en) sync <= 2'b00;
        else     sync <= {sync[0], 1'b1};
    end

    // Clamp counter: counts rising edges while sync[1] is high, sets done on
    // the CLAMP_CLOCKS-th and then holds until en falls.
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            count <= '0;
            done  <= 1'b0;
        end else if (sync[1] && !done) begin
            count <= count + 4'd1;
            if (count == 4'(CLAMP_CLOCKS - 1)) done <= 1'b1;
        end
    end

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
    // clear of the next edge, and reaches the counter through two flops.
    // From en's rise the recount runs beside the clamp and ends on the same edge.
    assign ok_n = en & clk_ok;

    always_ff @(posedge clk or negedge ok_n) begin
        if (!ok_n) ok_sync <= 2'b00;
        else       ok_sync <= {ok_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge ok_n) begin
        if (!ok_n) begin
            recount <= '0;
            settled <= 1'b0;
        end else if (ok_sync[1] && !settled) begin
            recount <= recount + 4'd1;
            if (recount == 4'(CLAMP_CLOCKS - 1)) settled <= 1'b1;
        end
    end

    // Outputs are ANDed with en, so they are known 0 while en is low, even before the
    // flops have been cleared (DVDD rising with EN low).
    assign bias_en = en;
    assign run     = en & done;
    assign ready   = en & done & clk_ok & settled;
    assign chop_ck = en & gate & clk;
endmodule
