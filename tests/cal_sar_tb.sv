// Trim search testbench
`timescale 1ns/1ps

module cal_sar_tb;

    // Zero keeps the design's own default wait
    parameter int WAIT_CYCLES = 0;

    // Hold rst_n low from time zero with no edge on it, as under ivlng
    parameter bit START_IN_RESET = 1'b0;

    // Take EARLY from the real-number model of the generator
    parameter bit MODEL = 1'b0;

    localparam int DEFAULT_WAIT = 16;
    localparam int TIMEOUT = 32;
    localparam int MID_CODE = 16;
    localparam real PERIOD = 100.0;
    localparam int HELD_EDGES = 40;
    localparam int MAX_REPORTS = 20;

    // REF comes 1.25 ns after launch and the latch takes about 0.1 ns more
    localparam real DECISION_DELAY = 1.35;

    // Place REF a quarter step (about 7 ps) from the best code's delay, inside the detector's window
    localparam real REF_FRACTION = 0.25;

    logic       clk = 1'b0;
    logic       rst_n = ~START_IN_RESET;
    logic       early = 1'b0;
    logic       override_en = 1'b0;
    logic [4:0] override_code = 5'd0;
    logic [4:0] trim;
    logic       pulse_en;
    logic       cal_en;
    logic       cal_done;

    string      scenario;
    int         requested_target;
    int         target;
    int         wait_cycles;
    int         end_edge;
    int         decisions;
    int         done_edge;
    int         failures = 0;
    int         checks = 0;
    int         seed = 7;
    bit         watching = 1'b0;
    bit         scramble = 1'b0;
    logic [4:0] launched;

    string      side;
    int         best;
    real        ref_delay;
    real        ten_stage [32];
    real        detector_offset = 0.0;
    bit         emitted = 1'b0;
    logic       ruler_launch = 1'b0;
    logic [4:0] ruler_code = 5'd0;
    wire [10:0] ruler_tap;

    if (MODEL) begin : model
        logic        ref_edge = 1'b0;
        wire         early_out;
        wire real    outp;
        wire real    outn;

        uwb_pulser_model generator (
            .launch(clk), .ref_edge(ref_edge), .rst_n(rst_n), .override_en(override_en),
            .override_code(override_code), .trim(trim), .pulse_en(pulse_en), .cal_en(cal_en),
            .cal_done(cal_done), .early(early_out), .outp(outp), .outn(outn)
        );

        // Switch each PA group in one step, as only the presence of drain current is read here
        // Every emitted pulse otherwise costs about 25 ms of simulation in steps of 1 ps.
        defparam generator.amplifier.STEP_NS = 1.0;

        if (WAIT_CYCLES != 0) begin : set_wait
            defparam generator.search.WAIT_CYCLES = WAIT_CYCLES;
        end

        // A second line times each code as the detector sees it
        delay_line_model ruler (.launch(ruler_launch), .trim(ruler_code), .tap(ruler_tap), .pulse_en(1'b0));

        always @(clk) ref_edge <= #(ref_delay) clk;

        initial #1 detector_offset = generator.detector.offset_ns;

        // Watch the drain currents
        always @(outp, outn) begin
            if (outp != 0.0 || outn != 0.0) begin
                emitted = 1'b1;
                if (watching && cal_done !== 1'b1 && override_en !== 1'b1) fail("pulse emitted before the search ended");
            end
        end
    end else if (WAIT_CYCLES == 0) begin : default_wait
        cal_sar dut (
            .clk(clk), .rst_n(rst_n), .early(early), .override_en(override_en),
            .override_code(override_code), .trim(trim), .pulse_en(pulse_en),
            .cal_en(cal_en), .cal_done(cal_done)
        );
    end else begin : set_wait
        cal_sar #(.WAIT_CYCLES(WAIT_CYCLES)) dut (
            .clk(clk), .rst_n(rst_n), .early(early), .override_en(override_en),
            .override_code(override_code), .trim(trim), .pulse_en(pulse_en),
            .cal_en(cal_en), .cal_done(cal_done)
        );
    end

    // Run the 10 MHz clock
    always #(PERIOD / 2) clk = ~clk;

    // Decide as the delay line and detector would
    if (!MODEL) begin : decision
        always @(posedge clk) begin
            launched = trim;
            #(DECISION_DELAY);
            if (scramble) begin
                early = $random(seed) & 1;
            end else if (cal_en) begin
                early = reads_early(launched);
            end
        end
    end

    // Watch for unknown outputs
    // Reduction XOR is used because $isunknown of a concatenation reads 1 in this Icarus version.
    always @(trim, pulse_en, cal_en, cal_done, clk) begin
        if (watching && (^{trim, pulse_en, cal_en, cal_done}) === 1'bx) begin
            fail("unknown or floating output");
        end
    end

    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS) begin
            $display("FAIL %s target %0d at %0.3f ns: %s (trim %0d pulse_en %b cal_en %b cal_done %b)",
                     scenario, target, $realtime, what, trim, pulse_en, cal_en, cal_done);
        end
    endtask

    task automatic expect_outputs(input string where, input int code, input bit pulse, input bit enable,
                                  input bit done);
        checks++;
        if (trim !== code[4:0] || pulse_en !== pulse || cal_en !== enable || cal_done !== done) begin
            fail($sformatf("%s: expected trim %0d pulse_en %b cal_en %b cal_done %b",
                           where, code, pulse, enable, done));
        end
    endtask

    // Decide for one code as the delay line and detector should
    // The model's detector reads early when REF comes at least its offset after tap 10.
    function automatic bit reads_early(input int code);
        if (MODEL) return ref_delay - ten_stage[code] >= detector_offset;
        return code < target;
    endfunction

    function automatic int short_side_code();
        for (int code = 31; code > 0; code--) begin
            if (reads_early(code)) return code;
        end
        return 0;
    endfunction

    // Time every code on the ruler line, from tap 0 to tap 10
    task automatic measure_codes();
        real start;
        for (int code = 0; code < 32; code++) begin
            ruler_code = code[4:0];
            #1 ruler_launch = 1'b1;
            @(posedge ruler_tap[0]) start = $realtime;
            @(posedge ruler_tap[10]) ten_stage[code] = $realtime - start;
            #1 ruler_launch = 1'b0;
            #2;
        end
        for (int code = 1; code < 32; code++) begin
            if (ten_stage[code] <= ten_stage[code - 1]) begin
                fail($sformatf("the model's delay falls from code %0d to %0d", code - 1, code));
            end
        end
        $display("MODEL ten-stage delay %0.4f ns at code 0, %0.4f ns at code 31, detector offset %0.4f ns",
                 ten_stage[0], ten_stage[31], detector_offset);
    endtask

    function automatic real distance_from_reference(input int code);
        return (ten_stage[code] > ref_delay) ? ten_stage[code] - ref_delay : ref_delay - ten_stage[code];
    endfunction

    // Place REF a fraction of a step above or below the delay of the best code
    task automatic place_reference(input int code);
        int neighbour = (side == "below") ? ((code > 0) ? code - 1 : 1) : ((code < 31) ? code + 1 : 30);
        real step = (ten_stage[code] > ten_stage[neighbour]) ? ten_stage[code] - ten_stage[neighbour]
                                                             : ten_stage[neighbour] - ten_stage[code];
        ref_delay = ten_stage[code] + ((side == "below") ? -REF_FRACTION : REF_FRACTION) * step;
        best = 0;
        for (int other = 1; other < 32; other++) begin
            if (distance_from_reference(other) < distance_from_reference(best)) best = other;
        end
        target = best;
        if (best != code) fail($sformatf("REF at %0.4f ns is nearest code %0d, not %0d", ref_delay, best, code));
        $display("MODEL REF %0.4f ns after launch, %s code %0d (%0.4f ns)", ref_delay, side, code, ten_stage[code]);
    endtask

    // Aim the search at a crossing, or in the model at a best code
    task automatic aim(input int requested);
        if (MODEL) place_reference(requested);
        else target = requested;
    endtask

    // Reference search from the largest code that read early
    function automatic int reference_code(input int steps);
        int result = 0;
        for (int step = 0; step < steps; step++) begin
            if (reads_early(result | (MID_CODE >> step))) begin
                result = result | (MID_CODE >> step);
            end
        end
        return result;
    endfunction

    function automatic int reference_trial(input int step);
        return reference_code(step) | (MID_CODE >> step);
    endfunction

    function automatic int final_code();
        return reference_code(decisions);
    endfunction

    // Expected outputs after falling edge k of a search
    task automatic expect_search_edge(input int k);
        string where = $sformatf("search edge %0d", k);
        if (k >= end_edge) begin
            expect_outputs(where, final_code(), 1'b1, 1'b0, 1'b1);
        end else if (k < wait_cycles) begin
            expect_outputs(where, MID_CODE, 1'b0, 1'b1, 1'b0);
        end else begin
            expect_outputs(where, reference_trial(k - wait_cycles), 1'b0, 1'b1, 1'b0);
        end
    endtask

    // Check falling edges first to last, ending just after a rising edge
    task automatic run_search(input int first, input int last);
        done_edge = 0;
        for (int k = first; k <= last; k++) begin
            @(negedge clk);
            #5 expect_search_edge(k);
            if (cal_done === 1'b1 && done_edge == 0) done_edge = k;
            @(posedge clk);
            #5 expect_search_edge(k);
        end
    endtask

    // Check the end of a full search against the crossing
    task automatic check_full_search();
        int expected;
        run_search(1, end_edge);
        expected = short_side_code();
        if (wait_cycles + 5 <= TIMEOUT && trim !== expected[4:0]) begin
            fail($sformatf("search ended at %0d, not on the short side of the crossing (%0d)", trim, expected));
        end
        if (MODEL && wait_cycles + 5 <= TIMEOUT && (int'(trim) > best + 1 || int'(trim) < best - 1)) begin
            fail($sformatf("search ended at %0d, more than one code from the best code %0d", trim, best));
        end
        $display("DONE %s target %0d wait %0d code %0d, cal_done on falling edge %0d", scenario, target,
                 wait_cycles, trim, done_edge);
    endtask

    // Check the held code, and in the model that every launch emits a pulse
    task automatic check_held(input int code);
        scramble = 1'b1;
        for (int k = 1; k <= HELD_EDGES; k++) begin
            @(posedge clk) emitted = 1'b0;
            @(negedge clk);
            #5 expect_outputs($sformatf("held edge %0d", k), code, 1'b1, 1'b0, 1'b1);
            if (MODEL && !emitted) fail($sformatf("no pulse emitted on held edge %0d", k));
        end
        scramble = 1'b0;
    endtask

    // Assert reset and release it after a rising edge
    // With no edge on rst_n the flops clear on the first falling edge of clk, so checks start there.
    task automatic pulse_reset();
        if (rst_n) begin
            #10 rst_n = 1'b0;
            #0.001;
        end else begin
            @(negedge clk);
            #1;
        end
        watching = 1'b1;
        expect_outputs("in reset", override_en ? int'(override_code) : MID_CODE, override_en, ~override_en, 1'b0);
        repeat (2) @(posedge clk);
        #25 rst_n = 1'b1;
        #1 expect_outputs("reset released", override_en ? int'(override_code) : MID_CODE, override_en,
                          ~override_en, 1'b0);
    endtask

    // Hold override over some falling edges, stepping its code, and release it after a rising edge
    task automatic hold_override(input int edges, input bit done, input int stored);
        if (!override_en) begin
            #1 override_en = 1'b1;
            override_code = 5'd3;
            #1 expect_outputs("override raised", override_code, 1'b1, 1'b0, done);
        end
        for (int k = 1; k <= edges; k++) begin
            @(negedge clk);
            #5 expect_outputs($sformatf("override edge %0d", k), override_code, 1'b1, 1'b0, done);
            @(posedge clk);
            #5 override_code = override_code * 5'd7 + 5'd5;
            #1 expect_outputs($sformatf("override code step %0d", k), override_code, 1'b1, 1'b0, done);
        end
        #20 override_en = 1'b0;
        #1 expect_outputs("override released", done ? stored : MID_CODE, done, ~done, done);
    endtask

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) scenario = "search";
        if (!$value$plusargs("target=%d", requested_target)) requested_target = 20;
        if (!$value$plusargs("side=%s", side)) side = "above";
        wait_cycles = (WAIT_CYCLES == 0) ? DEFAULT_WAIT : WAIT_CYCLES;
        end_edge = (wait_cycles + 5 < TIMEOUT) ? wait_cycles + 5 : TIMEOUT;
        decisions = (end_edge > wait_cycles) ? end_edge - wait_cycles : 1;
        $display("START %s target %0d wait %0d", scenario, requested_target, wait_cycles);
        if (MODEL) measure_codes();
        aim(requested_target);

        if (scenario == "search") begin
            pulse_reset();
            check_full_search();
            check_held(final_code());
        end else if (scenario == "rerun") begin
            pulse_reset();
            check_full_search();
            aim(31 - requested_target);
            pulse_reset();
            check_full_search();
            check_held(final_code());
        end else if (scenario == "override_before") begin
            override_en = 1'b1;
            override_code = 5'd9;
            pulse_reset();
            hold_override(TIMEOUT + 13, 1'b0, 0);
            check_full_search();
            check_held(final_code());
        end else if (scenario == "override_wait") begin
            pulse_reset();
            run_search(1, wait_cycles / 2);
            hold_override(10, 1'b0, 0);
            check_full_search();
            check_held(final_code());
        end else if (scenario == "override_search") begin
            pulse_reset();
            run_search(1, wait_cycles + 2);
            hold_override(TIMEOUT + 3, 1'b0, 0);
            check_full_search();
            check_held(final_code());
        end else if (scenario == "override_short") begin
            // Cover one launch and miss every falling edge
            pulse_reset();
            run_search(1, wait_cycles + 2);
            @(negedge clk);
            #5 expect_search_edge(wait_cycles + 3);
            #25 override_en = 1'b1;
            override_code = 5'd30;
            #1 expect_outputs("short override", 30, 1'b1, 1'b0, 1'b0);
            #39 override_en = 1'b0;
            #1 expect_outputs("short override released", MID_CODE, 1'b0, 1'b1, 1'b0);
            check_full_search();
            check_held(final_code());
        end else if (scenario == "override_last") begin
            // Rise just before the last decision
            pulse_reset();
            run_search(1, end_edge - 1);
            #35 override_en = 1'b1;
            override_code = 5'd1;
            hold_override(3, 1'b0, 0);
            check_full_search();
            check_held(final_code());
        end else if (scenario == "override_after") begin
            pulse_reset();
            check_full_search();
            run_search(end_edge + 1, end_edge + 3);
            hold_override(10, 1'b1, final_code());
            check_held(final_code());
        end else begin
            fail("unknown scenario");
        end

        $display("RESULT %s target %0d checks %0d failures %0d", scenario, requested_target, checks, failures);
        $finish;
    end

    // Stop a bench that hangs after a bounded number of cycles
    initial begin
        #(PERIOD * 400);
        fail("bench did not finish");
        $display("RESULT %s target %0d checks %0d failures %0d", scenario, requested_target, checks, failures);
        $finish;
    end

endmodule
