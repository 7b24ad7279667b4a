// Trim search reset test
`timescale 1ns/1ps

module cal_sar_reset_tb;

    localparam real PERIOD = 100.0;
    localparam int CASES = 5;
    localparam int RUN_CYCLES = 60;
    localparam int WAIT_CYCLES = 16;
    localparam real RELEASE_AT = 275.0;

    localparam int POWER_UP = 0;
    localparam int NO_CLOCK = 1;
    localparam int OVERRIDE_HELD = 2;
    localparam int EARLY_UNKNOWN = 3;

    bit [7:0]   unknown [CASES];
    int         samples [CASES];
    int         seed = 11;

    string      case_names [CASES] = '{"power_up", "no_clock", "override_held", "early_unknown", "second_reset"};
    string      output_names [8] = '{"cal_done", "cal_en", "pulse_en", "trim[0]", "trim[1]", "trim[2]", "trim[3]",
                                     "trim[4]"};

    // Record every output bit that reads X or Z
    task automatic sample(input int index, input logic [7:0] value);
        samples[index]++;
        for (int b = 0; b < 8; b++) begin
            if (value[b] !== 1'b0 && value[b] !== 1'b1 && !unknown[index][b]) begin
                unknown[index][b] = 1'b1;
                $display("UNKNOWN %s: %s reads %b at %0.3f ns", case_names[index], output_names[b], value[b],
                         $realtime);
            end
        end
    endtask

    // Instantiate one design per case
    for (genvar c = 0; c < CASES; c++) begin : cases
        // Every input is 0 at time zero and rst_n has no edge, as ivlng starts the design under d_cosim
        logic       clk = 1'b0;
        logic       rst_n = 1'b0;
        logic       early = 1'b0;
        logic       override_en = 1'b0;
        logic [4:0] override_code = 5'd0;
        bit         clocked = 1'b1;
        bit         watching = 1'b0;
        bit         random_early = 1'b0;

        logic [4:0] trim;
        logic       pulse_en;
        logic       cal_en;
        logic       cal_done;

        cal_sar dut (
            .clk(clk), .rst_n(rst_n), .early(early), .override_en(override_en), .override_code(override_code),
            .trim(trim), .pulse_en(pulse_en), .cal_en(cal_en), .cal_done(cal_done)
        );

        always #(PERIOD / 2) if (clocked) clk = ~clk;

        // Decide at random once the search may sample
        always @(posedge clk) begin
            #2 if (random_early) early = $random(seed) & 1;
        end

        always @(trim, pulse_en, cal_en, cal_done, clk) begin
            #0.001 if (watching) sample(c, {trim, pulse_en, cal_en, cal_done});
        end

        // Open the window on the first falling edge in reset
        // Icarus gives the flops no clear edge from a reset held from time zero, so they clear on that clock edge.
        task automatic open_on_clock();
            @(negedge clk);
            #1 watching = 1'b1;
        endtask

        task automatic release_reset();
            #(RELEASE_AT - $realtime) rst_n = 1'b1;
        endtask

        case (c)
            POWER_UP: begin : power_up
                initial begin
                    open_on_clock();
                    random_early = 1'b1;
                    release_reset();
                end
            end

            // Clear without a clock
            NO_CLOCK: begin : no_clock
                initial begin
                    rst_n = 1'b1;
                    clocked = 1'b0;
                    #120 rst_n = 1'b0;
                    #1 watching = 1'b1;
                    sample(c, {trim, pulse_en, cal_en, cal_done});
                    #179 clocked = 1'b1;
                    random_early = 1'b1;
                    #150 rst_n = 1'b1;
                end
            end

            // Hold the override pin through reset and into the search
            OVERRIDE_HELD: begin : override_held
                initial begin
                    override_en = 1'b1;
                    override_code = 5'd11;
                    open_on_clock();
                    random_early = 1'b1;
                    release_reset();
                    #1000 override_en = 1'b0;
                end
            end

            // Leave early unknown until the first decision
            EARLY_UNKNOWN: begin : early_unknown
                initial begin
                    early = 1'bx;
                    open_on_clock();
                    release_reset();
                    repeat (WAIT_CYCLES) @(negedge clk);
                    random_early = 1'b1;
                end
            end

            // Reset again during the search and after it
            default: begin : second_reset
                initial begin
                    rst_n = 1'b1;
                    #20 rst_n = 1'b0;
                    #1 watching = 1'b1;
                    random_early = 1'b1;
                    release_reset();
                    #1800 rst_n = 1'b0;
                    #130 rst_n = 1'b1;
                    #2400 rst_n = 1'b0;
                    #130 rst_n = 1'b1;
                end
            end
        endcase
    end

    // Report each case and the count
    initial begin
        int total;
        int checked;
        $display("reset test: %0d cases, %0d clock cycles each", CASES, RUN_CYCLES);
        #(PERIOD * RUN_CYCLES);
        total = 0;
        checked = 0;
        for (int c = 0; c < CASES; c++) begin
            $display("case %s: %0d samples, %0d unknown outputs", case_names[c], samples[c], $countones(unknown[c]));
            total += $countones(unknown[c]);
            if (samples[c] > 0) checked++;
        end
        $display("cases_checked = %0d", checked);
        $display("unknown_outputs = %0d", total);
        $finish;
    end

endmodule
