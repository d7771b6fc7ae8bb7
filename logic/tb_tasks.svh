// included inside a testbench module, whose failures, clk, rst_n, done, busy, PERIOD and TIMEOUT_CLOCKS these use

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
