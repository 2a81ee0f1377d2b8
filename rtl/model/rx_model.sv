`timescale 1ns / 1ps

// receive chain and trim blocks around the trim search
module rx_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic [2:0] fine,
    input  real        frequency,
    input  real        emf,
    output logic [2:0] trim_code,
    output logic       done,
    output real        pad,
    output real        rf_out
);

    logic [2:0] fine_code;
    logic       det_en;
    logic       track_a;
    logic       track_b;
    logic       cmp_clk;
    logic       cmp_out;
    wire real   gate;
    wire real   level;
    wire real   hold_a;
    wire real   hold_b;

    input_loop loop (.code(fine_code), .frequency, .emf, .pad, .gate);
    amplifier amplifier (.frequency, .gate, .rf_out);
    detector detector (.enable(det_en), .rf_out, .level);
    sample_hold sample_a (.track(track_a), .level, .held(hold_a));
    sample_hold sample_b (.track(track_b), .level, .held(hold_b));

    // hold_b on the plus input, as in the macro
    comparator comparator (.clk(cmp_clk), .in_p(hold_b), .in_n(hold_a), .out(cmp_out));

    trim_search search (
        .clk, .rst_n, .trim_start, .fine, .cmp_out, .fine_code, .det_en, .track_a, .track_b, .cmp_clk,
        .trim_code, .done
    );

endmodule
