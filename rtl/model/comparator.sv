`timescale 1ns / 1ps

// decides on the strobe's rising edge and holds the decision until the next one
module comparator (
    input  logic clk,
    input  real  in_p,
    input  real  in_n,
    output logic out
);

    real offset;

    initial begin
        offset = model_parameters::value("comparator_offset");
        out    = 1'b0;
    end

    always @(posedge clk) out <= (in_p - in_n > offset);

endmodule
