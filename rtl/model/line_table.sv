`timescale 1ns / 1ps

// bank lines of the decoder for each fine code at the band given by +band=
module line_table;

    logic [1:0] band;
    logic [2:0] fine_code;
    logic [3:1] band_line;
    logic [7:1] fine_base;
    logic [7:1] fine_band1;
    logic [7:1] fine_band2;
    logic [7:1] fine_band3;

    bank_decode decode (.band, .fine_code, .band_line, .fine_base, .fine_band1, .fine_band2, .fine_band3);

    initial begin
        int chosen;
        if (!$value$plusargs("band=%d", chosen) || chosen < 0 || chosen > 3)
            $fatal(1, "line table: +band= must be 0 to 3");
        band = 2'(chosen);
        for (int code = 0; code < 8; code++) begin
            fine_code = 3'(code);
            #1 $display("lines %0d %b %b %b %b %b", code, band_line, fine_base, fine_band1, fine_band2, fine_band3);
        end
        $finish;
    end

endmodule
