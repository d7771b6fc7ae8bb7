`timescale 1ns / 1ps

// the top of an ngspice d_cosim instance around the line model: tap 16 comes in on pins_in, and
// pins_out drives the line and reports the end of the run
module tb_sar_model #(
    parameter real PERIOD    = 96.3,
    parameter int  CASE      = 0,
    parameter int  BEST_SLOW = 12,
    parameter int  BEST_FAST = 12,
    parameter real TOL_SLOW  = 5.0,
    parameter real TOL_FAST  = 5.0
) (
    input  logic [0:0] pins_in,
    output logic [8:0] pins_out
);

    localparam int FIRST_WAIT = 6000;
    localparam int STEP_WAIT  = 800;
    localparam int SETTLE     = 3500;
    localparam int SLOW_COUNT = 40;
    localparam int FAST_COUNT = 10;
    localparam int SEARCH_CLOCKS = 4 * (FIRST_WAIT + 4 * STEP_WAIT);
    localparam int TIMEOUT_CLOCKS = 2 * SEARCH_CLOCKS;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic range_ext = 1'b0;
    logic in_ext = 1'b0;
    logic [3:0] sel_ext = 4'd9;
    logic tap;
    logic [4:0] trim;
    logic trimh, range_line, in_line, out_ext, busy, done;
    logic [3:0] sel_line;
    logic finished = 1'b0;

    int failures = 0;
    int launches = 0;
    bit harvester_running = 1'b0;
    bit hold_expected = 1'b0;
    realtime in_rise_time, in_fall_time, out_rise_time, out_fall_time;
    int out_falls = 0;

    always #(PERIOD / 2) clk = ~clk;

    assign tap = pins_in[0];
    assign pins_out = {finished, range_line, trimh, trim, in_line};

    trim_sar dut (
        .clk, .rst_n, .range_ext, .in_ext, .sel_ext, .tap,
        .trim, .trimh, .range_line, .in_line, .sel_line, .out_ext, .busy, .done
    );

    `include "tb_tasks.svh"

    // harvester input, high for twice tap 16's slow delay every 21.7 us, off the clock grid, so that
    // the line's nodes settle between edges as the line's specification assumes
    initial forever begin
        #(3700.0);
        if (harvester_running) in_ext = 1'b1;
        #(8000.0);
        in_ext = 1'b0;
        #(10000.0);
    end

    // monitors
    always @(posedge in_line) if (!done) launches++;

    always @(posedge in_ext) in_rise_time = $realtime;
    always @(negedge in_ext) in_fall_time = $realtime;

    always @(posedge out_ext) out_rise_time = $realtime;

    always @(negedge out_ext) begin
        out_fall_time = $realtime;
        out_falls++;
    end

    always @(out_ext or in_line or busy)
        if (hold_expected && (out_ext || in_line || !busy))
            fail($sformatf("out_ext %b in_line %b busy %b while the range settles", out_ext, in_line, busy));

    always @(posedge clk) begin
        if (!done && out_ext) fail("out_ext high during the search");
        if (!done && sel_line != 4'd15) fail($sformatf("sel_line %0d during the search", sel_line));
        if (!busy && in_line !== in_ext) fail("in_line does not follow in_ext");
        if (!busy && out_ext !== tap) fail("out_ext does not follow tap");
    end

    function automatic bit near(input logic [4:0] code, input int best);
        return int'(code) - best <= 1 && best - int'(code) <= 1;
    endfunction

    task automatic check_codes(input string what);
        if (!near(dut.slow_code, BEST_SLOW))
            fail($sformatf("%s: slow code %0d, best %0d", what, dut.slow_code, BEST_SLOW));
        if (!near(dut.fast_code, BEST_FAST))
            fail($sformatf("%s: fast code %0d, best %0d", what, dut.fast_code, BEST_FAST));
    endtask

    task automatic check_applied(input string what);
        logic [4:0] stored;
        stored = range_ext ? dut.fast_code : dut.slow_code;
        if (trim !== stored) fail($sformatf("%s: trim %0d, stored %0d", what, trim, stored));
        if (trimh !== 1'b1) fail({what, ": trimh not set"});
        if (range_line !== range_ext) fail({what, ": range_line does not follow range_ext"});
    endtask

    // both edges of tap 16 through the open path, against nominal
    task automatic check_pass(input string what);
        real nominal, tolerance, rise, fall;
        int start = out_falls;
        int count = 0;
        nominal = PERIOD * (range_line ? FAST_COUNT : SLOW_COUNT);
        tolerance = range_line ? TOL_FAST : TOL_SLOW;
        while (out_falls < start + 2 && count < 2000) begin
            @(posedge clk);
            count++;
        end
        if (out_falls < start + 2) begin
            fail({what, ": no pulse on out_ext"});
            return;
        end
        rise = 100.0 * ((out_rise_time - in_rise_time) / nominal - 1.0);
        fall = 100.0 * ((out_fall_time - in_fall_time) / nominal - 1.0);
        $display("%s: range %b code %0d, tap 16 %+0.2f %% rising, %+0.2f %% falling", what, range_line, trim,
                 rise, fall);
        if (rise > tolerance || rise < -tolerance || fall > tolerance || fall < -tolerance)
            fail($sformatf("%s: tap 16 %+0.2f %% rising, %+0.2f %% falling, tolerance %0.2f %%", what, rise, fall,
                           tolerance));
    endtask

    // range change with in_ext running
    task automatic change_range(input string what);
        change_and_hold(what);
        check_applied(what);
        check_pass(what);
    endtask

    task automatic run_from(input bit start_range);
        string what;
        what = $sformatf("search from range %b", start_range);
        range_ext = start_range;
        launches = 0;
        reset_pulse();
        wait_done(what);
        if (launches != 20) fail($sformatf("%s: %0d trials, not 20", what, launches));
        check_codes(what);
        harvester_running = 1'b1;
        wait_idle(what);
        check_applied(what);
        check_pass(what);
        change_range({what, ", first change"});
        change_range({what, ", second change"});
    endtask

    // reset during the fast range's third trial
    task automatic run_mid_reset();
        string what = "reset mid-search";
        reset_in_search(what);
        check_codes(what);
        harvester_running = 1'b1;
        wait_idle(what);
        check_applied(what);
        check_pass(what);
    endtask

    initial begin
        #100;
        case (CASE)
            0: run_from(1'b0);
            1: run_from(1'b1);
            2: run_mid_reset();
            default: fail($sformatf("no case %0d", CASE));
        endcase
        $display("failures = %0d", failures);
        finished = 1'b1;
    end

endmodule
