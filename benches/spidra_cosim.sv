// ============================================================================
// spidra_cosim.sv  -  Single-vector wrapper of spidra_ctrl for d_cosim
// ============================================================================

`timescale 1ns/1ps

module spidra_cosim (
    input  logic [4:0]  pins_in,
    output logic [23:0] pins_out
);

    logic        track, share, clear, cmp_en, bias_en, boost, valid;
    logic [4:0]  w;
    logic [11:0] data;

    spidra_ctrl ctrl (
        .clk     (pins_in[0]),
        .rst_n   (pins_in[1]),
        .mode    (pins_in[3:2]),
        .dout    (pins_in[4]),
        .track   (track),
        .share   (share),
        .clear   (clear),
        .cmp_en  (cmp_en),
        .bias_en (bias_en),
        .boost   (boost),
        .w       (w),
        .data    (data),
        .valid   (valid)
    );

    assign pins_out = {track, share, clear, cmp_en, bias_en, boost, w, data, valid};

endmodule
