// Wake-up sequencer: bias first, a clamp of 16 clocks after a two-flop synchroniser, then ready and the chopper clock.

`timescale 1ns / 1ps

module sequencer (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic chop_ck,
    output logic ready
);
    localparam int CLAMP_CLOCKS = 16;

    logic [1:0] sync;      // two-flop synchroniser of en
    logic [3:0] count;     // clamp clocks counted after the synchroniser
    logic       done;      // clamp over: drives ready
    logic       gate;      // clock gate, changes on the falling edge of clk only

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
    // is low and chop_ck only ever carries whole clock pulses.
    always_ff @(negedge clk or negedge en) begin
        if (!en) gate <= 1'b0;
        else     gate <= done;
    end

    // Outputs are ANDed with en, so they are known 0 while en is low, even before the
    // flops have been cleared (DVDD rising with EN low).
    assign bias_en = en;
    assign ready   = en & done;
    assign chop_ck = en & gate & clk;
endmodule
