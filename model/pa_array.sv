// PA array model
`timescale 1ns/1fs

module pa_array_model #(
    parameter BLOCKS = "",
    parameter MISMATCH = "",
    parameter real UNIT_UA = 1800.0,
    parameter real RISE_NS = 0.030,
    parameter real FALL_NS = 0.030,
    parameter real STEP_NS = 0.001,
    parameter int SHAPE_POINTS = 400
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
    real group_ua [1:3][1:6];
    real current [1:3][1:6];
    real rise_ns, fall_ns;
    real rise_shape [0:SHAPE_POINTS-1];
    real fall_shape [0:SHAPE_POINTS-1];
    int  rise_points, fall_points;
    string blocks_file;
    string mismatch_file;

    // Read "group PA GROUP unit_ua", "edge rise_ps fall_ps" and "rise|fall K share" lines, or "unit PA GROUP UNIT
    // error" lines
    task automatic read_lines(input string path, input bit mismatch);
        int handle, pa, group, unit, found;
        real first, second;
        string line;
        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "pa_array_model: cannot open %s", path);
        while ($fgets(line, handle) > 0) begin
            if (!mismatch) begin
                found = $sscanf(line, "group %d %d %f", pa, group, first);
                if (found == 3 && pa >= 1 && pa <= 3 && group >= 1 && group <= 6) unit_ua[pa][group] = first;
                found = $sscanf(line, "edge %f %f", first, second);
                if (found == 2) begin
                    rise_ns = first * 1e-3;
                    fall_ns = second * 1e-3;
                end
                found = $sscanf(line, "rise %d %f", unit, first);
                if (found == 2 && unit >= 0 && unit < SHAPE_POINTS) begin
                    rise_shape[unit] = first;
                    if (unit + 1 > rise_points) rise_points = unit + 1;
                end
                found = $sscanf(line, "fall %d %f", unit, first);
                if (found == 2 && unit >= 0 && unit < SHAPE_POINTS) begin
                    fall_shape[unit] = first;
                    if (unit + 1 > fall_points) fall_points = unit + 1;
                end
            end else begin
                found = $sscanf(line, "unit %d %d %d %f", pa, group, unit, first);
                if (found == 4 && pa >= 1 && pa <= 3 && group >= 1 && group <= 6 && unit >= 1 && unit <= 5)
                    unit_error[pa][group][unit] = first;
            end
        end
        $fclose(handle);
    endtask

    // Sum the drains: odd groups on OUTP, even groups on OUTN
    task automatic sum_drains();
        real p, n;
        p = 0.0;
        n = 0.0;
        for (int pa = 1; pa <= 3; pa++)
            for (int group = 1; group <= 6; group++)
                if (group % 2) p += current[pa][group];
                else n += current[pa][group];
        outp = p;
        outn = n;
    endtask

    // Each group carries its units' currents
    initial begin
        outp = 0.0;
        outn = 0.0;
        rise_ns = RISE_NS;
        fall_ns = FALL_NS;
        rise_points = 0;
        fall_points = 0;
        for (int pa = 1; pa <= 3; pa++)
            for (int group = 1; group <= 6; group++) begin
                unit_ua[pa][group] = UNIT_UA;
                current[pa][group] = 0.0;
                for (int unit = 1; unit <= 5; unit++) unit_error[pa][group][unit] = 0.0;
            end
        blocks_file = BLOCKS;
        void'($value$plusargs("blocks=%s", blocks_file));
        if (blocks_file != "") read_lines(blocks_file, 1'b0);
        mismatch_file = MISMATCH;
        void'($value$plusargs("mismatch=%s", mismatch_file));
        if (mismatch_file != "") read_lines(mismatch_file, 1'b1);
        for (int pa = 1; pa <= 3; pa++)
            for (int group = 1; group <= 6; group++) begin
                group_ua[pa][group] = 0.0;
                for (int unit = 1; unit <= units(group); unit++)
                    group_ua[pa][group] += unit_ua[pa][group] * (1.0 + unit_error[pa][group][unit]);
            end
    end

    // Switch each group's current along its edge shape
    // i(t) = I_group * (r(t - t_on) - f(t - t_off)). r and f rise from 0 to 1: the measured shares of a unit's
    // current turned on and off, one point a STEP_NS, or straight ramps over the edge times where none are given.
    function automatic real share(input bit rising, input int step, input int steps);
        if (rising && rise_points > 0) return rise_shape[step < rise_points ? step : rise_points - 1];
        if (!rising && fall_points > 0) return fall_shape[step < fall_points ? step : fall_points - 1];
        return real'(step) / steps;
    endfunction

    for (genvar pa = 1; pa <= 3; pa++) begin : amplifier
        for (genvar group = 1; group <= 6; group++) begin : switch_group
            localparam int LINE = 2 * pa - 2 + group;
            real turned_on, turned_off;

            initial begin
                turned_on = 0.0;
                turned_off = 0.0;
            end

            always @(posedge pulse[LINE]) begin
                int steps;
                steps = (rise_points > 0) ? rise_points : (rise_ns / STEP_NS > 1.0) ? $rtoi(rise_ns / STEP_NS) : 1;
                turned_off = 0.0;
                for (int step = 1; step <= steps; step++) begin
                    #((rise_points > 0) ? STEP_NS : rise_ns / steps);
                    turned_on = share(1'b1, step, steps);
                    current[pa][group] = group_ua[pa][group] * 1e-6 * (turned_on - turned_off);
                    sum_drains();
                end
                turned_on = 1.0;
            end

            // The edge from unknown to low at time zero finds the group off and is ignored
            always @(negedge pulse[LINE]) begin
                int steps;
                if (turned_on > 0.0) begin
                    steps = (fall_points > 0) ? fall_points
                          : (fall_ns / STEP_NS > 1.0) ? $rtoi(fall_ns / STEP_NS) : 1;
                    for (int step = 1; step <= steps; step++) begin
                        #((fall_points > 0) ? STEP_NS : fall_ns / steps);
                        turned_off = share(1'b0, step, steps);
                        current[pa][group] = group_ua[pa][group] * 1e-6 * (turned_on - turned_off);
                        sum_drains();
                    end
                    turned_on = 0.0;
                    turned_off = 0.0;
                    current[pa][group] = 0.0;
                    sum_drains();
                end
            end
        end
    end

endmodule
