`timescale 1ns / 1ps

// square law: a larger tone pulls the output down from its rest level
module detector (
    input  logic enable,
    input  real  rf_out,
    output real  level
);

    real rest;
    real slope;

    initial begin
        rest  = model_parameters::value("detector_rest");
        slope = model_parameters::value("detector_slope");
    end

    always @* level = enable ? rest - slope * rf_out * rf_out : rest;

endmodule
