// included inside a testbench module, whose ports of trim_sar, failures, launches, hold_expected, PERIOD, SETTLE,
// SEARCH_CLOCKS and TIMEOUT_CLOCKS these use

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic clocks(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic wait_done(input string what);
        int count = 0;
        while (!done && count < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        if (!done) fail({what, ": search never done"});
    endtask

    task automatic wait_idle(input string what);
        int count = 0;
        while (busy && count < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        if (busy) fail({what, ": still busy"});
    endtask

    task automatic reset_pulse();
        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #(PERIOD * 3.7);
        rst_n = 1'b1;
    endtask

    // range change with in_ext running, and the hold after it
    task automatic change_and_hold(input string what);
        int count = 0;
        range_ext = ~range_ext;
        while (range_line !== range_ext && count < 10) begin
            @(posedge clk);
            count++;
        end
        if (range_line !== range_ext) fail({what, ": range_line never followed"});
        #1;
        hold_expected = 1'b1;
        clocks(SETTLE - 1);
        hold_expected = 1'b0;
        wait_idle(what);
    endtask

    // reset during the fast range's third trial, then the whole search again
    task automatic reset_in_search(input string what);
        realtime release_time;
        int count = 0;
        range_ext = 1'b0;
        launches = 0;
        reset_pulse();
        while (!(range_line && launches == 13) && count < TIMEOUT_CLOCKS) begin
            @(posedge clk);
            count++;
        end
        if (!(range_line && launches == 13)) fail({what, ": third fast trial never came"});
        clocks(5);

        #(PERIOD * 0.3);
        rst_n = 1'b0;
        #1;
        if (busy !== 1'b1 || done !== 1'b0 || range_line !== 1'b0 || in_line !== 1'b0
                || trim !== 5'd16 || trimh !== 1'b0 || out_ext !== 1'b0)
            fail($sformatf("%s: outputs busy %b done %b range %b in %b trim %0d trimh %b out %b",
                           what, busy, done, range_line, in_line, trim, trimh, out_ext));
        #(PERIOD * 3.7);
        rst_n = 1'b1;
        release_time = $realtime;
        launches = 0;

        wait_done(what);
        if (launches != 20) fail($sformatf("%s: %0d trials after the restart, not 20", what, launches));
        if ($realtime - release_time < SEARCH_CLOCKS * PERIOD)
            fail($sformatf("%s: done %0.0f ns after release, a whole search is longer",
                           what, $realtime - release_time));
    endtask
