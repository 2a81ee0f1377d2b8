`timescale 1ns / 1ps

// stage and follower, gate to rf_out, as a gain at the band target and its slope over the band
module amplifier (
    input  real frequency,
    input  real gate,
    output real rf_out
);

    real gain;
    real exponent;
    real target_hz;

    initial begin
        gain      = model_parameters::value("amp_gain");
        exponent  = model_parameters::value("amp_exponent");
        target_hz = model_parameters::value("target_hz");
    end

    always @* rf_out = gate * gain * (frequency / target_hz) ** exponent;

endmodule
