// Delay-line trim search
`timescale 1ns/1ps

module cal_sar #(
    parameter int WAIT_CYCLES = 16,
    parameter int TIMEOUT_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       early,
    input  logic       override_en,
    input  logic [4:0] override_code,
    output logic [4:0] trim,
    output logic       pulse_en,
    output logic       cal_en,
    output logic       cal_done
);

    localparam int COUNT_BITS = $clog2(TIMEOUT_CYCLES + 1);
    localparam logic [4:0] MID_CODE = 5'd16;

    if (WAIT_CYCLES < 1 || TIMEOUT_CYCLES < 1) begin : bad_parameters
        $error("cal_sar needs WAIT_CYCLES and TIMEOUT_CYCLES of at least 1");
    end

    logic                  done;
    logic                  searching;
    logic [COUNT_BITS-1:0] count;
    logic [4:0]            trial_bit;
    logic [4:0]            code;

    logic                  hold;
    logic                  search_clear_n;
    logic [COUNT_BITS-1:0] count_next;
    logic                  timeout;
    logic                  finish;
    logic [4:0]            decided_code;

    // Hold an unfinished search while overridden
    // The clear is asynchronous so that an override pulse that misses every falling edge still restarts the
    // search, because a launch made with the override code would otherwise be judged as a trial.
    assign hold = override_en & ~done;
    assign search_clear_n = rst_n & ~hold;

    // Judge the current trial
    assign count_next = count + 1'b1;
    assign timeout = (int'(count_next) == TIMEOUT_CYCLES);
    assign decided_code = early ? code : (code & ~trial_bit);
    assign finish = timeout | (searching & trial_bit[0]);

    // Step the search on the falling edge
    // Every flop takes its clear from search_clear_n and none from rst_n alone. Under d_cosim, ivlng sets rst_n low
    // before the processes wait on it, so a flop cleared from the port stays unknown until the first clock edge.
    // done can share this clear because hold is only asserted while done is low.
    always_ff @(negedge clk or negedge search_clear_n) begin
        if (!search_clear_n) begin
            done <= 1'b0;
            searching <= 1'b0;
            count <= '0;
            trial_bit <= 5'b10000;
            code <= MID_CODE;
        end else if (!done) begin
            count <= count_next;
            if (finish) begin
                done <= 1'b1;
                code <= decided_code;
            end else if (searching) begin
                trial_bit <= trial_bit >> 1;
                code <= decided_code | (trial_bit >> 1);
            end else if (int'(count_next) == WAIT_CYCLES) begin
                searching <= 1'b1;
            end
        end
    end

    // Drive the outputs
    assign trim = override_en ? override_code : code;
    assign pulse_en = override_en | done;
    assign cal_en = ~override_en & ~done;
    assign cal_done = done;

endmodule
