// Pulse generator model
`timescale 1ns/1fs

module uwb_pulser_model #(
    parameter TABLE = "",
    parameter BLOCKS = "",
    parameter MISMATCH = ""
) (
    input  wire       launch,
    input  wire       ref_edge,
    input  wire       rst_n,
    input  wire       override_en,
    input  wire [4:0] override_code,
    output wire [4:0] trim,
    output wire       pulse_en,
    output wire       cal_en,
    output wire       cal_done,
    output wire       early,
    output real       outp,
    output real       outn
);

    wire [10:0] tap;
    wire [10:0] reference_tap;
    wire [10:1] pulse;
    wire real   drain_p;
    wire real   drain_n;

    // Delay line, and its copy on the reference path
    // The detector compares tap 10 with tap 0 of the copy: TAP10 and REFD each pass one more stage and the same
    // buffers, so their difference is the same, and the detector's resolve delay is counted from this edge.
    delay_line_model #(.TABLE(TABLE), .MISMATCH(MISMATCH)) line (
        .launch(launch), .trim(trim), .tap(tap), .pulse_en(pulse_en)
    );
    delay_line_model #(.TABLE(TABLE)) reference (
        .launch(ref_edge), .trim(trim), .tap(reference_tap), .pulse_en(1'b0)
    );

    phase_detector_model detector (
        .tap10(tap[10]), .refd(reference_tap[0]), .cal_en(cal_en), .early(early)
    );

    // Trim search
    cal_sar search (
        .clk(launch), .rst_n(rst_n), .early(early), .override_en(override_en), .override_code(override_code),
        .trim(trim), .pulse_en(pulse_en), .cal_en(cal_en), .cal_done(cal_done)
    );

    // Tap gates and PA
    tap_gates_model #(.BLOCKS(BLOCKS), .MISMATCH(MISMATCH)) gates (
        .tap(tap), .pulse_en(pulse_en), .pulse(pulse)
    );
    pa_array_model #(.BLOCKS(BLOCKS), .MISMATCH(MISMATCH)) amplifier (
        .pulse(pulse), .outp(drain_p), .outn(drain_n)
    );

    always @(drain_p) outp = drain_p;
    always @(drain_n) outn = drain_n;

endmodule
