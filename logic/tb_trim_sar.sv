`timescale 1ns / 1ps

module tb_trim_sar;

    localparam real PERIOD     = 96.3;
    localparam int  FIRST_WAIT = 6000;
    localparam int  STEP_WAIT  = 800;
    localparam int  SETTLE     = 3500;
    localparam int  SLOW_COUNT = 40;
    localparam int  FAST_COUNT = 10;
    localparam int  SEARCH_CLOCKS = 4 * (FIRST_WAIT + 4 * STEP_WAIT);
    localparam real SKEW       = 2.0;
    localparam int  TIMEOUT_CLOCKS = 3 * SEARCH_CLOCKS;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_ext = 1'b0;
    logic in_ext = 1'b0;
    logic [3:0] sel_ext = 4'd6;
    logic tap;
    logic [4:0] trim;
    logic trimh, range_line, in_line, out_ext, busy, done;
    logic [3:0] sel_line;
    logic [4:0] best_slow = 5'd12, best_fast = 5'd12;

    int failures = 0;
    int launches = 0;
    bit harvester_running = 1'b0;
    bit hold_expected = 1'b0;
    realtime in_rise_time, out_rise_time;
    int out_rises = 0;

    always #(PERIOD / 2) clk = ~clk;

    trim_sar #(
        .FIRST_WAIT(FIRST_WAIT), .STEP_WAIT(STEP_WAIT), .SETTLE(SETTLE),
        .SLOW_COUNT(SLOW_COUNT), .FAST_COUNT(FAST_COUNT)
    ) dut (
        .clk, .rst_n, .range_ext, .in_ext, .sel_ext, .tap,
        .trim, .trimh, .range_line, .in_line, .sel_line, .out_ext, .busy, .done
    );

    line_standin #(.PERIOD(PERIOD), .SLOW_COUNT(SLOW_COUNT), .FAST_COUNT(FAST_COUNT), .SKEW(SKEW)) line (
        .in_line, .trim, .trimh, .range_line, .best_slow, .best_fast, .tap
    );

    `include "tb_tasks.svh"

    // harvester input, 1 us high every 10.7 us, off the clock grid
    initial forever begin
        #(3700.0);
        if (harvester_running) in_ext = 1'b1;
        #(1000.0);
        in_ext = 1'b0;
        #(6000.0);
    end

    // monitors
    always @(posedge in_line) if (!done) launches++;

    always @(posedge in_ext) in_rise_time = $realtime;

    always @(posedge out_ext) begin
        out_rise_time = $realtime;
        out_rises++;
    end

    always @(out_ext or in_line or busy)
        if (hold_expected && (out_ext || in_line || !busy))
            fail($sformatf("out_ext %b in_line %b busy %b while the range settles", out_ext, in_line, busy));

    always @(posedge clk) begin
        if (!done && out_ext) fail("out_ext high during the search");
        if (!done && sel_line != 4'd15) fail($sformatf("sel_line %0d during the search", sel_line));
        if (!busy && in_line !== in_ext) fail("in_line does not follow in_ext");
        if (!busy && out_ext !== tap) fail("out_ext does not follow tap");
        if (done && sel_line !== sel_ext) fail("sel_line does not follow sel_ext");
    end

    task automatic check_code(input string what);
        int best, error;
        best = range_line ? best_fast : best_slow;
        error = int'(trim) - best;
        if (error > 1 || error < -1)
            fail($sformatf("%s: range %b code %0d, best %0d", what, range_line, trim, best));
        if (trimh !== 1'b1) fail({what, ": trimh not set"});
        if (range_line !== range_ext) fail({what, ": range_line does not follow range_ext"});
    endtask

    // on-time through the line once the pass is open
    task automatic check_pass(input string what);
        real nominal, measured;
        int start = out_rises;
        int count = 0;
        nominal = PERIOD * (range_line ? FAST_COUNT : SLOW_COUNT);
        while (out_rises < start + 2 && count < 1000) begin
            @(posedge clk);
            count++;
        end
        if (out_rises < start + 2) begin
            fail({what, ": no pulse on out_ext"});
            return;
        end
        measured = out_rise_time - in_rise_time;
        if (measured < 0.95 * nominal || measured > 1.05 * nominal)
            fail($sformatf("%s: in_ext to out_ext %0.1f ns, nominal %0.1f ns", what, measured, nominal));
    endtask

    // range change with in_ext running
    task automatic change_range(input string what);
        change_and_hold(what);
        check_code(what);
        check_pass(what);
    endtask

    task automatic run_case(input int slow, input int fast, input bit start_range);
        string what;
        what = $sformatf("case slow %0d fast %0d from range %b", slow, fast, start_range);
        best_slow = 5'(slow);
        best_fast = 5'(fast);
        range_ext = start_range;
        harvester_running = 1'b1;
        launches = 0;
        reset_pulse();
        wait_done(what);
        if (launches != 20) fail($sformatf("%s: %0d trials, not 20", what, launches));
        wait_idle(what);
        check_code(what);
        check_pass(what);
        change_range({what, ", first change"});
        change_range({what, ", second change"});
    endtask

    // reset during the fast range's third trial
    task automatic run_mid_reset();
        string what = "reset mid-search";
        best_slow = 5'd21;
        best_fast = 5'd4;
        reset_in_search(what);
        wait_idle(what);
        check_code(what);
    endtask

    initial begin
        run_case(12, 12, 1'b0);
        run_case(0, 31, 1'b1);
        run_case(31, 0, 1'b0);
        run_case(5, 26, 1'b1);
        run_case(17, 9, 1'b0);
        run_mid_reset();
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
