`timescale 1ns / 1ps

module tb_bank_decode;

    logic [1:0] band;
    logic [2:0] fine_code;
    wire  [3:1] band_line;
    wire  [7:1] fine_base;
    wire  [7:1] fine_band1;
    wire  [7:1] fine_band2;
    wire  [7:1] fine_band3;

`ifdef GATES
    bank_decode dut (
        .band0(band[0]), .band1(band[1]),
        .fine_code0(fine_code[0]), .fine_code1(fine_code[1]), .fine_code2(fine_code[2]),
        .band_line1(band_line[1]), .band_line2(band_line[2]), .band_line3(band_line[3]),
        .fine_base1(fine_base[1]), .fine_base2(fine_base[2]), .fine_base3(fine_base[3]),
        .fine_base4(fine_base[4]), .fine_base5(fine_base[5]), .fine_base6(fine_base[6]),
        .fine_base7(fine_base[7]),
        .fine_band1_1(fine_band1[1]), .fine_band1_2(fine_band1[2]), .fine_band1_3(fine_band1[3]),
        .fine_band1_4(fine_band1[4]), .fine_band1_5(fine_band1[5]), .fine_band1_6(fine_band1[6]),
        .fine_band1_7(fine_band1[7]),
        .fine_band2_1(fine_band2[1]), .fine_band2_2(fine_band2[2]), .fine_band2_3(fine_band2[3]),
        .fine_band2_4(fine_band2[4]), .fine_band2_5(fine_band2[5]), .fine_band2_6(fine_band2[6]),
        .fine_band2_7(fine_band2[7]),
        .fine_band3_1(fine_band3[1]), .fine_band3_2(fine_band3[2]), .fine_band3_3(fine_band3[3]),
        .fine_band3_4(fine_band3[4]), .fine_band3_5(fine_band3[5]), .fine_band3_6(fine_band3[6]),
        .fine_band3_7(fine_band3[7])
    );
`else
    bank_decode dut (.band, .fine_code, .band_line, .fine_base, .fine_band1, .fine_band2, .fine_band3);
`endif

    int passed = 0;
    int failed = 0;

    initial begin
        logic [3:1] line_expect;
        logic [7:1] fine_expect;
        logic [34:0] expect_all;
        logic [34:0] actual;

        for (int b = 0; b < 4; b++) begin
            for (int f = 0; f < 8; f++) begin
                band = 2'(b);
                fine_code = 3'(f);
                #1;
                line_expect = {b >= 3, b >= 2, b >= 1};
                fine_expect = '0;
                for (int i = 1; i <= f; i++)
                    fine_expect[i] = 1'b1;
                expect_all = {line_expect, fine_expect,
                              fine_expect & {7{line_expect[1]}},
                              fine_expect & {7{line_expect[2]}},
                              fine_expect & {7{line_expect[3]}}};
                actual = {band_line, fine_base, fine_band1, fine_band2, fine_band3};
                if (actual === expect_all) begin
                    passed++;
                    $display("PASS band %0d fine_code %0d", b, f);
                end else begin
                    failed++;
                    $display("FAIL band %0d fine_code %0d lines %b expected %b", b, f, actual, expect_all);
                end
            end
        end
        $display("END %0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
