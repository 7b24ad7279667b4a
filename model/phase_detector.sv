// Phase detector model
`timescale 1ns/1fs

// The defaults are the model bench's figures at tt, the resolve delays counted from the reference path's tap 0
module phase_detector_model #(
    parameter real OFFSET_NS = 0.0051,
    parameter real EARLY_NS = 0.571,
    parameter real LATE_NS = 0.531,
    parameter real TAU_NS = 0.0295,
    parameter real WINDOW_NS = 0.020
) (
    input  wire  tap10,
    input  wire  refd,
    input  wire  cal_en,
    output logic early
);

    real offset_ns, early_ns, late_ns, tau_ns, window_ns;
    real tap10_rise;
    real clock_time;

    // Take the detector's figures from plusargs where given
    initial begin
        early = 1'b0;
        tap10_rise = -1.0e9;
        offset_ns = OFFSET_NS;
        early_ns = EARLY_NS;
        late_ns = LATE_NS;
        tau_ns = TAU_NS;
        window_ns = WINDOW_NS;
        void'($value$plusargs("detector_offset_ns=%f", offset_ns));
        void'($value$plusargs("detector_early_ns=%f", early_ns));
        void'($value$plusargs("detector_late_ns=%f", late_ns));
        void'($value$plusargs("detector_tau_ns=%f", tau_ns));
        void'($value$plusargs("detector_window_ns=%f", window_ns));
    end

    always @(posedge tap10) tap10_rise = $realtime;
    always @(negedge tap10) tap10_rise = -1.0e9;

    // Decide on each REFD edge while CAL_EN is high
    // TAP10 must lead REFD by the offset to read early. The decision waits out the window, so that a TAP10 edge
    // just after REFD still counts when the offset is negative, and within the window the latch takes tau longer
    // for each e-fold of a smaller margin.
    always @(posedge refd) begin
        if (cal_en) begin
            real lead, margin, size, delay;
            bit decision;
            clock_time = $realtime;
            #(window_ns);
            lead = (tap10 && tap10_rise > -1.0e8) ? clock_time - tap10_rise : -1.0e9;
            margin = lead - offset_ns;
            decision = (margin >= 0.0);
            size = (margin < 0.0) ? -margin : margin;
            delay = decision ? early_ns : late_ns;
            if (size < window_ns) delay += tau_ns * $ln(window_ns / (size + 1.0e-6));
            early <= #(delay > window_ns ? delay - window_ns : 0.0) decision;
        end
    end

endmodule
