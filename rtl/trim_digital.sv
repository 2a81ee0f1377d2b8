`timescale 1ns / 1ps

module trim_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic [1:0] band,
    input  logic [2:0] fine,
    input  logic       cmp_out,
    output logic       det_en,
    output logic       track_a,
    output logic       track_b,
    output logic       cmp_clk,
    output logic [2:0] trim_code,
    output logic       done,
    output logic [3:1] band_line,
    output logic [7:1] fine_base,
    output logic [7:1] fine_band1,
    output logic [7:1] fine_band2,
    output logic [7:1] fine_band3
);

    logic [2:0] fine_code;

    trim_search search (
        .clk       (clk),
        .rst_n     (rst_n),
        .trim_start(trim_start),
        .fine      (fine),
        .cmp_out   (cmp_out),
        .fine_code (fine_code),
        .det_en    (det_en),
        .track_a   (track_a),
        .track_b   (track_b),
        .cmp_clk   (cmp_clk),
        .trim_code (trim_code),
        .done      (done)
    );

    bank_decode decode (
        .band      (band),
        .fine_code (fine_code),
        .band_line (band_line),
        .fine_base (fine_base),
        .fine_band1(fine_band1),
        .fine_band2(fine_band2),
        .fine_band3(fine_band3)
    );

endmodule
