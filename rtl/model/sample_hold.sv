`timescale 1ns / 1ps

// sample capacitor: follows the detector while tracking, then drifts at the fitted rate
module sample_hold (
    input  logic track,
    input  real  level,
    output real  held
);

    real     droop;
    real     captured;
    realtime released;

    initial begin
        droop    = model_parameters::value("droop_volts_per_s");
        captured = 0.0;
        released = 0.0;
        held     = 0.0;
    end

    always @(negedge track) begin
        captured = level;
        released = $realtime;
    end

    // the output is renewed every nanosecond, finer than any strobe
    always #1 held = track ? level : captured + droop * ($realtime - released) * 1.0e-9;

endmodule
