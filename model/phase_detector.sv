// Phase detector model
`timescale 1ns/1fs

module phase_detector_model #(
    parameter real OFFSET_NS = 0.0,
    parameter real RESOLVE_NS = 0.120,
    parameter real TAU_NS = 0.015,
    parameter real WINDOW_NS = 0.010
) (
    input  wire  tap10,
    input  wire  refd,
    input  wire  cal_en,
    output logic early
);

    real offset_ns, resolve_ns, tau_ns, window_ns;
    real tap10_rise;
    real clock_time;

    // Take the detector's figures from plusargs where given
    initial begin
        early = 1'b0;
        tap10_rise = -1.0e9;
        offset_ns = OFFSET_NS;
        resolve_ns = RESOLVE_NS;
        tau_ns = TAU_NS;
        window_ns = WINDOW_NS;
        void'($value$plusargs("detector_offset_ns=%f", offset_ns));
        void'($value$plusargs("detector_resolve_ns=%f", resolve_ns));
        void'($value$plusargs("detector_tau_ns=%f", tau_ns));
        void'($value$plusargs("detector_window_ns=%f", window_ns));
    end

    always @(posedge tap10) tap10_rise = $realtime;
    always @(negedge tap10) tap10_rise = -1.0e9;

    // Decide on each REFD edge while CAL_EN is high
    // The decision waits out the window, so that a TAP10 edge just after REFD still counts when the offset
    // lets it. Within the window the latch takes tau longer for each e-fold of a smaller lead.
    always @(posedge refd) begin
        if (cal_en) begin
            real lead, margin, delay;
            clock_time = $realtime;
            #(window_ns);
            lead = (tap10 && tap10_rise > -1.0e8) ? clock_time - tap10_rise : -1.0e9;
            margin = lead - offset_ns;
            delay = resolve_ns;
            if (margin > -window_ns && margin < window_ns)
                delay += tau_ns * $ln(window_ns / ((margin < 0.0 ? -margin : margin) + 1.0e-6));
            early <= #(delay - window_ns > 0.0 ? delay - window_ns : 0.0) (margin >= 0.0);
        end
    end

endmodule
