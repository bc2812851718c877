// Reference model of the wake-up sequence, written independently of the RTL.

`timescale 1ns / 1ps

module seq_model #(
    parameter int SYNC_CLOCKS  = 2,
    parameter int CLAMP_CLOCKS = 16
) (
    input  logic clk,
    input  logic en,
    output logic bias_en,
    output logic chop_ck,
    output logic ready
);
    int n   = 0;     // rising clk edges counted since en rose
    bit gate = 0;    // ready sampled at the last falling clk edge

    // en low clears n and gate at once (asynchronous reset)
    always @(negedge en) begin
        n    = 0;
        gate = 0;
    end

    always @(posedge clk) begin
        if (en === 1'b1 && n < 1000) n = n + 1;
    end

    always @(negedge clk) begin
        gate = (en === 1'b1) && (n >= SYNC_CLOCKS + CLAMP_CLOCKS);
    end

    assign bias_en = en;
    assign ready   = (en === 1'b1) && (n >= SYNC_CLOCKS + CLAMP_CLOCKS);
    assign chop_ck = (en === 1'b1) && gate && (clk === 1'b1);
endmodule
