// Model bench: trim search and drain currents
`timescale 1ns/1fs

module pulser_bench;

    parameter TABLE = "";
    parameter BLOCKS = "";
    parameter MISMATCH = "";
    parameter real TARGET_NS = 1.25;
    parameter real CLOCK_START_NS = 300.0;
    parameter real RESET_NS = 211.0;
    parameter real PERIOD_NS = 100.0;
    parameter real STEP_NS = 0.001;
    parameter real LEAD_NS = 0.5;
    parameter real SPAN_NS = 4.0;
    parameter int PULSES = 2;
    parameter int LAST_EDGE = 40;

    logic       launch = 1'b0;
    logic       ref_edge = 1'b0;
    logic       rst_n;
    logic       override_en = 1'b0;
    logic [4:0] override_code = 5'd0;
    wire  [4:0] trim;
    wire        pulse_en, cal_en, cal_done, early;
    wire real   outp, outn;

    string      currents_file;
    int         currents;
    int         cycles = 0;
    int         code;
    int         recorded = 0;
    real        target_ns = TARGET_NS;
    real        done_ns = -1.0;

    uwb_pulser_model #(.TABLE(TABLE), .BLOCKS(BLOCKS), .MISMATCH(MISMATCH)) dut (
        .launch(launch), .ref_edge(ref_edge), .rst_n(rst_n), .override_en(override_en),
        .override_code(override_code), .trim(trim), .pulse_en(pulse_en), .cal_en(cal_en), .cal_done(cal_done),
        .early(early), .outp(outp), .outn(outn)
    );

    // Take the override, the target and the currents file from plusargs
    initial begin
        if ($value$plusargs("override_code=%d", code)) begin
            override_en = 1'b1;
            override_code = code[4:0];
        end
        void'($value$plusargs("target_ns=%f", target_ns));
        if (!$value$plusargs("currents=%s", currents_file)) currents_file = "";
        if (currents_file != "") begin
            currents = $fopen(currents_file, "w");
            if (currents == 0) $fatal(1, "pulser_bench: cannot write %s", currents_file);
            $fdisplay(currents, "time outp outn");
        end
    end

    // Assert reset just after time zero, release it, then launch at 10 MHz with REF after the target delay
    // The edge from unknown to low clears cal_sar's flops, which take no clear at time zero.
    initial begin
        #(STEP_NS) rst_n = 1'b0;
        #(RESET_NS - STEP_NS) rst_n = 1'b1;
        #(CLOCK_START_NS - RESET_NS);
        for (int edge_number = 1; edge_number <= LAST_EDGE; edge_number++) begin
            launch = 1'b1;
            #(target_ns) ref_edge = 1'b1;
            #(PERIOD_NS / 2 - target_ns) launch = 1'b0;
            #(target_ns) ref_edge = 1'b0;
            #(PERIOD_NS / 2 - target_ns);
            if (recorded == PULSES) break;
        end
        if (done_ns < 0.0) $display("pulser_bench: CAL_DONE never rose");
        else $display("pulser_bench: search ended on code %0d after %0d cycles at %.3f ns", trim, cycles, done_ns);
        $display("chosen_code = %0d", trim);
        $display("cycles = %0d", cycles);
        $display("done = %0d", done_ns >= 0.0);
        $display("pulses = %0d", recorded);
        if (currents_file != "") $fclose(currents);
        $finish;
    end

    // Count falling clock edges from reset to CAL_DONE
    always @(negedge launch) if (rst_n && done_ns < 0.0) cycles++;
    always @(posedge cal_done) done_ns = $realtime;

    // Write the drain currents around each launch after CAL_DONE, at every change
    // Each segment steps on its own grid from its own edges, so a fixed sampling grid would move every edge
    // by up to one step.
    bit recording = 1'b0;

    always @(posedge launch) begin
        if (pulse_en && recorded < PULSES && currents_file != "") begin
            recorded++;
            $fdisplay(currents, "%.6f 0 0", $realtime - LEAD_NS);
            $fdisplay(currents, "%.6f %.6e %.6e", $realtime, outp, outn);
            recording = 1'b1;
            #(SPAN_NS) recording = 1'b0;
            $fdisplay(currents, "%.6f %.6e %.6e", $realtime, outp, outn);
        end
    end

    always @(outp or outn) if (recording) $fdisplay(currents, "%.6f %.6e %.6e", $realtime, outp, outn);

endmodule
