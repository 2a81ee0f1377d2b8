`timescale 1ns / 1ps

module bank_decode (
    input  logic [1:0] band,
    input  logic [2:0] fine_code,
    output logic [3:1] band_line,
    output logic [7:1] fine_base,
    output logic [7:1] fine_band1,
    output logic [7:1] fine_band2,
    output logic [7:1] fine_band3
);

    logic [7:1] fine_line;

    // thermometer lines
    always_comb begin
        for (int k = 1; k <= 3; k++)
            band_line[k] = (band >= 2'(k));
        for (int i = 1; i <= 7; i++)
            fine_line[i] = (fine_code >= 3'(i));
    end

    // one segment per fine element and band line
    assign fine_base  = fine_line;
    assign fine_band1 = fine_line & {7{band_line[1]}};
    assign fine_band2 = fine_line & {7{band_line[2]}};
    assign fine_band3 = fine_line & {7{band_line[3]}};

endmodule
