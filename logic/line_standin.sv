`timescale 1ns / 1ps

// Behavioural stand-in of the line for the logic testbenches: tap 16 follows in_line after a
// delay that falls as 1 / (N0 + code + trimh / 2). The best code of each range sets the mean of
// that range's rising and falling delays to its count of clock periods, and SKEW codes part the
// two edges.
module line_standin #(
    parameter real PERIOD     = 96.3,
    parameter int  SLOW_COUNT = 40,
    parameter int  FAST_COUNT = 10,
    parameter real N0         = 40.0,
    parameter real SKEW       = 0.0
) (
    input  logic       in_line,
    input  logic [4:0] trim,
    input  logic       trimh,
    input  logic       range_line,
    input  logic [4:0] best_slow,
    input  logic [4:0] best_fast,
    output logic       tap
);

    real rise_delay, fall_delay;

    function automatic real delay_ns(input real offset);
        real nominal, best;
        nominal = PERIOD * (range_line ? FAST_COUNT : SLOW_COUNT);
        best = range_line ? best_fast : best_slow;
        return nominal * (N0 + best + offset + 0.5) / (N0 + trim + 0.5 * trimh);
    endfunction

    initial tap = 1'b0;

    always @(posedge in_line) begin
        rise_delay = delay_ns(SKEW);
        tap <= #(rise_delay) 1'b1;
    end

    always @(negedge in_line) begin
        fall_delay = delay_ns(-SKEW);
        tap <= #(fall_delay) 1'b0;
    end

endmodule
