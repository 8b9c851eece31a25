// Behavioural channel seen by trim_sar: held column error and the comparator's decision.
`timescale 1ns / 1ps

module channel_model (
    input  logic [4:0] trim,
    input  logic       done,
    input  logic       strobe,   // cmp_clk
    output logic       dec       // out above in
);

    real offset_mv    = 0.0;     // untrimmed error at code 15.5
    real step_mv      = 1.0;
    real threshold_mv = 0.0;     // out - in at which dec flips

    // The half step stays on while done is low
    function automatic real error_mv(input logic [4:0] code, input logic held);
        return offset_mv - (code - 15.5) * step_mv + (held ? 0.0 : step_mv / 2.0);
    endfunction

    always @(posedge strobe)
        dec <= error_mv(trim, done) > threshold_mv;

endmodule
