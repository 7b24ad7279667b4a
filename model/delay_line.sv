// Delay line model
`timescale 1ns/1fs

// The buffer and emission defaults are the model bench's figures at tt
module delay_line_model #(
    parameter TABLE = "",
    parameter MISMATCH = "",
    parameter real BUFFER_NS = 0.102,
    parameter real FALL_NS = 0.020,
    parameter real EMISSION_SCALE = 1.013
) (
    input  wire        launch,
    input  wire  [4:0] trim,
    output logic [10:0] tap,
    input  wire        pulse_en
);

    real typical_ps [0:31];
    real stage_ns [0:31];
    real stage_error [0:10];
    real buffer_ns;
    real emission_scale;
    string table_file;
    string mismatch_file;

    // Read a table of "code stage_ps" lines
    task automatic read_table(input string path);
        int handle, code, found, read;
        real value;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "delay_line_model: cannot open %s", path);
        read = 0;
        while ($fgets(line, handle) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            if (line.substr(0, 5) == "buffer") begin
                found = $sscanf(line, "buffer %f", value);
                if (found == 1) buffer_ns = value * 1e-3;
                continue;
            end
            if (line.substr(0, 7) == "emission") begin
                found = $sscanf(line, "emission %f", value);
                if (found == 1) emission_scale = value;
                continue;
            end
            found = $sscanf(line, "%d %f", code, value);
            if (found != 2 || code < 0 || code > 31 || value <= 0.0)
                $fatal(1, "delay_line_model: %s has an unreadable line: %s", path, line);
            stage_ns[code] = value * 1e-3;
            read++;
        end
        $fclose(handle);
        if (read != 32) $fatal(1, "delay_line_model: %s holds %0d codes, not 32", path, read);
    endtask

    // Read the relative error of each stage from "stage k error" lines
    task automatic read_mismatch(input string path);
        int handle, stage, found;
        real value;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "delay_line_model: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            found = $sscanf(line, "stage %d %f", stage, value);
            if (found == 2 && stage >= 0 && stage <= 10) stage_error[stage] = value;
        end
        $fclose(handle);
    endtask

    // Load the typical table, then a corner's table and the mismatch if named
    // The typical table is the ten-stage delay over ten from the calibration sweep at tt (CI run of d8038c2).
    initial begin
        typical_ps = '{
             79.10,  81.79,  84.64,  87.52,  90.45,  93.39,  96.42,  99.43,
            102.45, 105.54, 108.58, 111.65, 114.71, 117.89, 121.04, 124.22,
            127.24, 130.40, 133.46, 136.58, 139.57, 142.77, 145.90, 149.05,
            152.06, 155.17, 158.44, 161.71, 164.93, 168.07, 171.08, 174.22
        };
        tap = '0;
        buffer_ns = BUFFER_NS;
        emission_scale = EMISSION_SCALE;
        foreach (stage_ns[code]) stage_ns[code] = typical_ps[code] * 1e-3;
        foreach (stage_error[stage]) stage_error[stage] = 0.0;
        table_file = TABLE;
        void'($value$plusargs("delay_table=%s", table_file));
        if (table_file != "") read_table(table_file);
        mismatch_file = MISMATCH;
        void'($value$plusargs("mismatch=%s", mismatch_file));
        if (mismatch_file != "") read_mismatch(mismatch_file);
    end

    // Time every tap from the code held at the launch edge
    // Stage 0 is the launch stage, so tap 0 has the slope of every later tap. The table holds the line as the
    // search sees it. While PULSE_EN is high the stages are slower by the emission scale, which the transistors
    // show once the tap gates are enabled and the PA switches (a PULSE_EN left open reads as low).
    always @(posedge launch) begin
        real elapsed, stage;
        elapsed = buffer_ns;
        stage = stage_ns[trim] * ((pulse_en === 1'b1) ? emission_scale : 1.0);
        for (int k = 0; k <= 10; k++) begin
            elapsed += stage * (1.0 + stage_error[k]);
            tap[k] <= #(elapsed) 1'b1;
        end
    end

    // Clear the taps on the fast edge
    always @(negedge launch) begin
        for (int k = 0; k <= 10; k++) tap[k] <= #(FALL_NS * (k + 1)) 1'b0;
    end

endmodule
