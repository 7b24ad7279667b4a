// PA array model
`timescale 1ns/1fs

module pa_array_model #(
    parameter BLOCKS = "",
    parameter MISMATCH = "",
    parameter real UNIT_UA = 1800.0,
    parameter real RISE_NS = 0.030,
    parameter real FALL_NS = 0.030,
    parameter real STEP_NS = 0.001,
    parameter int SHAPE_POINTS = 2000
) (
    input  wire [10:1] pulse,
    output real        outp,
    output real        outn
);

    // Units of groups 1 to 6 of each PA; PA m's group g follows pulse line 2m - 2 + g
    function automatic int units(input int group);
        return (group == 1 || group == 6) ? 1 : (group == 2 || group == 5) ? 3 : 5;
    endfunction

    real unit_ua [1:3][1:6];
    real unit_error [1:3][1:6][1:5];
    real segment_ua [1:10];
    real current [1:10];
    real rise_shape [1:10][0:SHAPE_POINTS-1];
    real fall_shape [1:10][0:SHAPE_POINTS-1];
    int  rise_points [1:10];
    int  fall_points [1:10];
    real rise_ns, fall_ns;
    string blocks_file;
    string mismatch_file;

    // Read "group PA GROUP unit_ua", "edge rise_ps fall_ps" and "rise_shape|fall_shape LINE STEP share" lines, or
    // "unit PA GROUP UNIT error" lines
    task automatic read_lines(input string path, input bit mismatch);
        int handle, pa, group, unit, line_number, step, found;
        real value, second;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "pa_array_model: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (!mismatch) begin
                found = $sscanf(line, "group %d %d %f", pa, group, value);
                if (found == 3 && pa >= 1 && pa <= 3 && group >= 1 && group <= 6) unit_ua[pa][group] = value;
                found = $sscanf(line, "edge %f %f", value, second);
                if (found == 2) begin
                    rise_ns = value * 1e-3;
                    fall_ns = second * 1e-3;
                end
                found = $sscanf(line, "rise_shape %d %d %f", line_number, step, value);
                if (found == 3 && line_number >= 1 && line_number <= 10 && step >= 0 && step < SHAPE_POINTS) begin
                    rise_shape[line_number][step] = value;
                    if (step + 1 > rise_points[line_number]) rise_points[line_number] = step + 1;
                end
                found = $sscanf(line, "fall_shape %d %d %f", line_number, step, value);
                if (found == 3 && line_number >= 1 && line_number <= 10 && step >= 0 && step < SHAPE_POINTS) begin
                    fall_shape[line_number][step] = value;
                    if (step + 1 > fall_points[line_number]) fall_points[line_number] = step + 1;
                end
            end else begin
                found = $sscanf(line, "unit %d %d %d %f", pa, group, unit, value);
                if (found == 4 && pa >= 1 && pa <= 3 && group >= 1 && group <= 6 && unit >= 1 && unit <= 5)
                    unit_error[pa][group][unit] = value;
            end
        end
        $fclose(handle);
    endtask

    // Sum the drains: odd segments on OUTP, even segments on OUTN
    task automatic sum_drains();
        real p, n;
        p = 0.0;
        n = 0.0;
        for (int k = 1; k <= 10; k++)
            if (k % 2) p += current[k];
            else n += current[k];
        outp = p;
        outn = n;
    endtask

    // Segment k carries the units of every group that pulse line k switches
    initial begin
        outp = 0.0;
        outn = 0.0;
        rise_ns = RISE_NS;
        fall_ns = FALL_NS;
        for (int k = 1; k <= 10; k++) begin
            current[k] = 0.0;
            rise_points[k] = 0;
            fall_points[k] = 0;
        end
        for (int pa = 1; pa <= 3; pa++)
            for (int group = 1; group <= 6; group++) begin
                unit_ua[pa][group] = UNIT_UA;
                for (int unit = 1; unit <= 5; unit++) unit_error[pa][group][unit] = 0.0;
            end
        blocks_file = BLOCKS;
        void'($value$plusargs("blocks=%s", blocks_file));
        if (blocks_file != "") read_lines(blocks_file, 1'b0);
        mismatch_file = MISMATCH;
        void'($value$plusargs("mismatch=%s", mismatch_file));
        if (mismatch_file != "") read_lines(mismatch_file, 1'b1);
        for (int k = 1; k <= 10; k++) begin
            segment_ua[k] = 0.0;
            for (int pa = 1; pa <= 3; pa++)
                if (k - 2 * pa + 2 >= 1 && k - 2 * pa + 2 <= 6)
                    for (int unit = 1; unit <= units(k - 2 * pa + 2); unit++)
                        segment_ua[k] += unit_ua[pa][k - 2 * pa + 2] * (1.0 + unit_error[pa][k - 2 * pa + 2][unit]);
        end
    end

    // Replay each segment's measured current at the line's own edges
    // i_k(t) = I_k * s_k(t - t_k): s_k is segment k's current over its plateau, one point a STEP_NS from the
    // rise of pulse line k and then from its fall, as measured with the other segments switching around it.
    // Without a table s_k ramps straight over the edge times.
    function automatic real shape(input int k, input bit rising, input int step);
        int points;
        points = rising ? rise_points[k] : fall_points[k];
        if (points == 0) return rising ? ((step * STEP_NS < rise_ns) ? step * STEP_NS / rise_ns : 1.0)
                                       : ((step * STEP_NS < fall_ns) ? 1.0 - step * STEP_NS / fall_ns : 0.0);
        if (step >= points) return rising ? rise_shape[k][points - 1] : 0.0;
        return rising ? rise_shape[k][step] : fall_shape[k][step];
    endfunction

    for (genvar k = 1; k <= 10; k++) begin : segment
        bit conducting = 1'b0;

        // Hold the last point of the rise if the line stays high past the table
        always @(posedge pulse[k]) begin
            conducting = 1'b1;
            for (int step = 0; pulse[k] === 1'b1; step++) begin
                current[k] = segment_ua[k] * 1e-6 * shape(k, 1'b1, step);
                sum_drains();
                #(STEP_NS);
            end
        end

        // The edge from unknown to low at time zero finds the segment off and is ignored
        always @(negedge pulse[k]) begin
            if (conducting) begin
                conducting = 1'b0;
                for (int step = 0; step < ((fall_points[k] > 0) ? fall_points[k] : $rtoi(fall_ns / STEP_NS) + 1)
                     && pulse[k] !== 1'b1; step++) begin
                    current[k] = segment_ua[k] * 1e-6 * shape(k, 1'b0, step);
                    sum_drains();
                    #(STEP_NS);
                end
                if (pulse[k] !== 1'b1) begin
                    current[k] = 0.0;
                    sum_drains();
                end
            end
        end
    end

endmodule
