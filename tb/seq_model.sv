// Reference model of the wake-up sequence, written independently of the RTL.

`timescale 1ns / 1ps

module seq_model #(
    parameter int SYNC_CLOCKS  = 2,
    parameter int CLAMP_CLOCKS = 16
) (
    input  logic clk,
    input  logic en,
    input  logic clk_ok,
    output logic bias_en,
    output logic chop_ck,
    output logic run,
    output logic ready
);
    int n    = 0;    // rising clk edges counted since en rose
    int m    = 0;    // rising clk edges counted since en and clk_ok were last both high
    bit gate = 0;    // run sampled at the last falling clk edge

    // en low clears n, m and gate at once (asynchronous reset); clk_ok low clears m
    always @(negedge en) begin
        n    = 0;
        m    = 0;
        gate = 0;
    end

    always @(negedge clk_ok) m = 0;

    always @(posedge clk) begin
        if (en === 1'b1 && n < 1000) n = n + 1;
        if (en === 1'b1 && clk_ok === 1'b1 && m < 1000) m = m + 1;
    end

    always @(negedge clk) begin
        gate = (en === 1'b1) && (n >= SYNC_CLOCKS + CLAMP_CLOCKS);
    end

    assign bias_en = en;
    assign run     = (en === 1'b1) && (n >= SYNC_CLOCKS + CLAMP_CLOCKS);
    assign ready   = run && (clk_ok === 1'b1) && (m >= SYNC_CLOCKS + CLAMP_CLOCKS);
    assign chop_ck = (en === 1'b1) && gate && (clk === 1'b1);
endmodule
