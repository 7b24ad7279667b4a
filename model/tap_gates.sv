// Tap gate model
`timescale 1ns/1fs

module tap_gates_model #(
    parameter BLOCKS = "",
    parameter MISMATCH = "",
    parameter real ON_NS = 0.100,
    parameter real OFF_NS = 0.100
) (
    input  wire  [10:0] tap,
    input  wire         pulse_en,
    output logic [10:1] pulse
);

    real on_ns [1:10];
    real off_ns [1:10];
    string blocks_file;
    string mismatch_file;

    // Read "gate LINE on_ps off_ps" lines, and "start LINE ps" and "stop LINE ps" mismatch lines
    task automatic read_lines(input string path, input bit mismatch);
        int handle, line_number, found;
        real first, second;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "tap_gates_model: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (!mismatch) begin
                found = $sscanf(line, "gate %d %f %f", line_number, first, second);
                if (found == 3 && line_number >= 1 && line_number <= 10) begin
                    on_ns[line_number] = first * 1e-3;
                    off_ns[line_number] = second * 1e-3;
                end
            end else begin
                found = $sscanf(line, "start %d %f", line_number, first);
                if (found == 2 && line_number >= 1 && line_number <= 10) on_ns[line_number] += first * 1e-3;
                found = $sscanf(line, "stop %d %f", line_number, first);
                if (found == 2 && line_number >= 1 && line_number <= 10) off_ns[line_number] += first * 1e-3;
            end
        end
        $fclose(handle);
    endtask

    initial begin
        pulse = '0;
        foreach (on_ns[k]) begin
            on_ns[k] = ON_NS;
            off_ns[k] = OFF_NS;
        end
        blocks_file = BLOCKS;
        void'($value$plusargs("blocks=%s", blocks_file));
        if (blocks_file != "") read_lines(blocks_file, 1'b0);
        mismatch_file = MISMATCH;
        void'($value$plusargs("mismatch=%s", mismatch_file));
        if (mismatch_file != "") read_lines(mismatch_file, 1'b1);
    end

    // Pulse k runs from the rise of tap k-1 to the rise of tap k
    for (genvar k = 1; k <= 10; k++) begin : line
        always @(posedge tap[k-1]) if (pulse_en) pulse[k] <= #(on_ns[k]) 1'b1;
        always @(posedge tap[k]) pulse[k] <= #(off_ns[k]) 1'b0;
    end

endmodule
