`timescale 1ns / 1ps

module tb_reset;

    localparam real PERIOD = 96.3;
    localparam int  CHECK_CLOCKS = 3000;
    localparam int  OUTPUTS = 8;

    logic clk = 1'bx;
    logic rst_n = 1'bx;
    logic range_ext = 1'bx;
    logic in_ext = 1'bx;
    logic [3:0] sel_ext = 4'bxxxx;
    logic known = 1'b0;
    logic line_tap, tap;
    logic [4:0] trim;
    logic trimh, range_line, in_line, out_ext, busy, done;
    logic [3:0] sel_line;

    bit [OUTPUTS-1:0] ever_unknown = '0;
    int checked = 0;

    // short waits so that the checked cycles cover both searches and a range change
    trim_sar #(.FIRST_WAIT(20), .STEP_WAIT(10), .SETTLE(30), .RETURN_WAIT(60)) dut (
        .clk, .rst_n, .range_ext, .in_ext, .sel_ext, .tap,
        .trim, .trimh, .range_line, .in_line, .sel_line, .out_ext, .busy, .done
    );

    line_standin #(.PERIOD(PERIOD)) line (
        .in_line, .trim, .trimh, .range_line, .best_slow(5'd9), .best_fast(5'd22), .tap(line_tap)
    );

    assign tap = known ? line_tap : 1'bx;

    function automatic bit unknown(input logic [4:0] value);
        return ^value === 1'bx;
    endfunction

    task automatic sample();
        logic [OUTPUTS-1:0] now;
        now = {unknown(trim), unknown(trimh), unknown(range_line), unknown(in_line),
               unknown(sel_line), unknown(out_ext), unknown(busy), unknown(done)};
        ever_unknown |= now;
        checked++;
    endtask

    initial begin
        #(5 * PERIOD);

        // reset with every input unknown, first without a clock
        rst_n = 1'b0;
        #(5 * PERIOD);
        clk = 1'b0;
        repeat (10) #(PERIOD / 2) clk = ~clk;

        // known inputs, then release
        known = 1'b1;
        range_ext = 1'b0;
        in_ext = 1'b0;
        sel_ext = 4'd3;
        #(PERIOD / 4);
        rst_n = 1'b1;

        fork
            forever #(PERIOD / 2) clk = ~clk;
            forever begin
                #(1700.0) in_ext = 1'b1;
                #(900.0) in_ext = 1'b0;
            end
            repeat (CHECK_CLOCKS) begin
                @(negedge clk);
                sample();
                if (checked == 2000) range_ext = 1'b1;
            end
        join_any

        if (!done) $display("search not done within %0d clocks", CHECK_CLOCKS);
        if (ever_unknown[7]) $display("trim unknown");
        if (ever_unknown[6]) $display("trimh unknown");
        if (ever_unknown[5]) $display("range_line unknown");
        if (ever_unknown[4]) $display("in_line unknown");
        if (ever_unknown[3]) $display("sel_line unknown");
        if (ever_unknown[2]) $display("out_ext unknown");
        if (ever_unknown[1]) $display("busy unknown");
        if (ever_unknown[0]) $display("done unknown");
        $display("checked_clocks = %0d", checked);
        $display("unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end

endmodule
