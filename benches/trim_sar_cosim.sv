`timescale 1ns / 1ps

// trim_sar as the top of an ngspice d_cosim instance, with one input and one output vector;
// the waits default to trim_sar's own, and a bench may shorten them
module trim_sar_cosim #(
    parameter real PERIOD     = 96.3,
    parameter int  FIRST_WAIT = 6000,
    parameter int  STEP_WAIT  = 800,
    parameter int  SETTLE     = 3500
) (
    input  logic [3:0]  pins_in,
    output logic [14:0] pins_out
);

    logic clk = 1'b0;
    logic [4:0] trim;
    logic [3:0] sel_line;
    logic trimh, range_line, in_line, out_ext, busy, done;

    // bench clock
    always #(PERIOD / 2) clk = ~clk;

    trim_sar #(
        .FIRST_WAIT(FIRST_WAIT),
        .STEP_WAIT(STEP_WAIT),
        .SETTLE(SETTLE)
    ) dut (
        .clk,
        .rst_n(pins_in[0]),
        .range_ext(pins_in[1]),
        .in_ext(pins_in[2]),
        .sel_ext(4'd15),
        .tap(pins_in[3]),
        .trim, .trimh, .range_line, .in_line, .sel_line, .out_ext, .busy, .done
    );

    assign pins_out = {done, busy, out_ext, sel_line, range_line, trimh, trim, in_line};

endmodule
