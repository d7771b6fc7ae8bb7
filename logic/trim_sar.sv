`timescale 1ns / 1ps

module trim_sar #(
    parameter int FIRST_WAIT  = 6000,
    parameter int STEP_WAIT   = 800,
    parameter int SETTLE      = 3500,
    parameter int SLOW_COUNT  = 40,
    parameter int FAST_COUNT  = 10,
    parameter int RETURN_WAIT = 100
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range_ext,
    input  logic       in_ext,
    input  logic [3:0] sel_ext,
    input  logic       tap,
    output logic [4:0] trim,
    output logic       trimh,
    output logic       range_line,
    output logic       in_line,
    output logic [3:0] sel_line,
    output logic       out_ext,
    output logic       busy,
    output logic       done
);

    function automatic int larger(input int first, input int second);
        return first > second ? first : second;
    endfunction

    localparam int LONGEST = larger(larger(larger(FIRST_WAIT, STEP_WAIT), larger(SETTLE, RETURN_WAIT)),
                                    larger(SLOW_COUNT, FAST_COUNT));
    localparam int WIDTH = $clog2(LONGEST + 1);

    typedef enum logic [2:0] {
        WAIT,
        HOLD,
        COUNT,
        SYNC,
        RETURN,
        SETTLING,
        PASS
    } state_t;

    // reset release
    logic [1:0] reset_sync;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // input synchronisers
    logic [1:0] range_sync, in_sync, tap_sync;
    logic range_now, in_now, tap_now;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            range_sync <= 2'b00;
            in_sync <= 2'b00;
            tap_sync <= 2'b00;
        end else begin
            range_sync <= {range_sync[0], range_ext};
            in_sync <= {in_sync[0], in_ext};
            tap_sync <= {tap_sync[0], tap};
        end

    assign range_now = range_sync[1];
    assign in_now = in_sync[1];
    assign tap_now = tap_sync[1];

    // search state
    state_t state;
    logic [WIDTH-1:0] timer;
    logic [4:0] code, rise_code, slow_code, fast_code;
    logic [2:0] bit_index;
    logic fall_pass;
    logic launch;
    logic pass;

    wire [4:0] mask = 5'b00001 << bit_index;
    wire [WIDTH-1:0] count = range_line ? WIDTH'(FAST_COUNT) : WIDTH'(SLOW_COUNT);
    wire [5:0] code_sum = {1'b0, rise_code} + {1'b0, code};
    wire [4:0] mean_code = code_sum[5:1];
    wire early = fall_pass ? !tap_now : tap_now;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state <= WAIT;
            timer <= WIDTH'(FIRST_WAIT);
            code <= 5'b10000;
            rise_code <= 5'b00000;
            slow_code <= 5'b00000;
            fast_code <= 5'b00000;
            bit_index <= 3'd4;
            fall_pass <= 1'b0;
            launch <= 1'b0;
            pass <= 1'b0;
            range_line <= 1'b0;
            trim <= 5'b10000;
            trimh <= 1'b0;
            done <= 1'b0;
        end else begin
            case (state)
                WAIT:
                    if (timer > 1) timer <= timer - 1'b1;
                    else begin
                        launch <= 1'b1;
                        if (fall_pass) begin
                            timer <= WIDTH'(count << 1);
                            state <= HOLD;
                        end else begin
                            timer <= count;
                            state <= COUNT;
                        end
                    end

                // a falling trial holds the line's input high for twice the count, so that tap 16 has
                // risen even at code 0, and then counts from the falling edge
                HOLD:
                    if (timer > 1) timer <= timer - 1'b1;
                    else begin
                        launch <= 1'b0;
                        timer <= count;
                        state <= COUNT;
                    end

                // the synchroniser's first stage takes the sample at the edge that ends the
                // count, and its answer reaches tap_now two edges later
                COUNT:
                    if (timer > 1) timer <= timer - 1'b1;
                    else begin
                        timer <= WIDTH'(2);
                        state <= SYNC;
                    end

                SYNC:
                    if (timer > 1) timer <= timer - 1'b1;
                    else begin
                        launch <= 1'b0;
                        if (early) code <= code & ~mask;
                        timer <= WIDTH'(RETURN_WAIT);
                        state <= RETURN;
                    end

                // the next trial starts only once tap 16 is low again
                RETURN:
                    if (timer > 1) timer <= timer - 1'b1;
                    else if (!tap_now) begin
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 1'b1;
                            code <= code | (mask >> 1);
                            trim <= code | (mask >> 1);
                            timer <= WIDTH'(STEP_WAIT);
                            state <= WAIT;
                        end else if (!fall_pass) begin
                            rise_code <= code;
                            fall_pass <= 1'b1;
                            bit_index <= 3'd4;
                            code <= 5'b10000;
                            trim <= 5'b10000;
                            timer <= WIDTH'(FIRST_WAIT);
                            state <= WAIT;
                        end else if (!range_line) begin
                            slow_code <= mean_code;
                            fall_pass <= 1'b0;
                            range_line <= 1'b1;
                            bit_index <= 3'd4;
                            code <= 5'b10000;
                            trim <= 5'b10000;
                            timer <= WIDTH'(FIRST_WAIT);
                            state <= WAIT;
                        end else begin
                            fast_code <= mean_code;
                            fall_pass <= 1'b0;
                            done <= 1'b1;
                            range_line <= range_now;
                            trim <= range_now ? mean_code : slow_code;
                            trimh <= 1'b1;
                            timer <= WIDTH'(SETTLE);
                            state <= SETTLING;
                        end
                    end

                SETTLING:
                    if (range_now != range_line) begin
                        range_line <= range_now;
                        trim <= range_now ? fast_code : slow_code;
                        timer <= WIDTH'(SETTLE);
                    end else if (timer > 1) timer <= timer - 1'b1;
                    else if (!in_now && !tap_now) begin
                        pass <= 1'b1;
                        state <= PASS;
                    end

                PASS:
                    if (range_now != range_line) begin
                        pass <= 1'b0;
                        range_line <= range_now;
                        trim <= range_now ? fast_code : slow_code;
                        timer <= WIDTH'(SETTLE);
                        state <= SETTLING;
                    end

                default: begin
                    pass <= 1'b0;
                    launch <= 1'b0;
                    timer <= WIDTH'(FIRST_WAIT);
                    state <= WAIT;
                end
            endcase
        end

    // harvester path
    assign in_line = launch | (in_ext & pass);
    assign out_ext = tap & pass;
    assign sel_line = done ? sel_ext : 4'd15;
    assign busy = !pass;

endmodule
