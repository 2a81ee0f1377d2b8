`timescale 1ns / 1ps

// one search at the band target, then the gain peaks at the trimmed and the reset code
module model_driver;

    localparam logic [2:0] RESET_CODE = 3'd4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic [2:0] fine = RESET_CODE;
    logic [2:0] trim_code;
    logic       done;
    real        frequency;
    real        emf;
    real        target_hz;
    wire real   pad;
    wire real   rf_out;

    always #10 clk = ~clk;

    rx_model rx (.clk, .rst_n, .trim_start, .fine, .frequency, .emf, .trim_code, .done, .pad, .rf_out);

    // gain from the 50 ohm source, 2 v(rf_out)/v(emf), at the present code
    function automatic real source_gain();
        return 2.0 * rf_out / emf;
    endfunction

    // peak of the source-frame gain over 0.8 to 1.2 of the target in steps of 0.01%
    task automatic find_peak(input logic [2:0] code, output real peak_hz, output real peak_gain);
        fine      = code;
        peak_hz   = 0.0;
        peak_gain = 0.0;
        for (int step = -2000; step <= 2000; step++) begin
            frequency = target_hz * (1.0 + 1.0e-4 * step);
            #1;
            if (source_gain() > peak_gain) begin
                peak_gain = source_gain();
                peak_hz   = frequency;
            end
        end
    endtask

    // half-power width of the loop alone, gate over emf, around its own peak
    task automatic loop_q(input logic [2:0] code, input real centre_hz, output real q);
        real peak;
        real lower_hz;
        real upper_hz;
        fine      = code;
        frequency = centre_hz;
        #1 peak   = rx.loop.gate;
        lower_hz  = centre_hz;
        upper_hz  = centre_hz;
        do begin
            lower_hz  = lower_hz - 1.0e-4 * centre_hz;
            frequency = lower_hz;
            #1;
        end while (rx.loop.gate > peak / $sqrt(2.0) && lower_hz > 0.5 * centre_hz);
        do begin
            upper_hz  = upper_hz + 1.0e-4 * centre_hz;
            frequency = upper_hz;
            #1;
        end while (rx.loop.gate > peak / $sqrt(2.0) && upper_hz < 1.5 * centre_hz);
        q = centre_hz / (upper_hz - lower_hz);
    endtask

    initial begin
        real peak_hz;
        real peak_gain;
        real q;
        real before_hz;
        real pad_gain;
        logic [2:0] trimmed;

        target_hz = model_parameters::value("target_hz");
        emf       = model_parameters::value("tone_emf");
        frequency = target_hz;

        // search at the band target with the trim tone
        repeat (5) @(posedge clk);
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        trim_start = 1'b1;
        repeat (5) @(posedge clk);
        trim_start = 1'b0;
        fork
            wait (done);
            begin
                repeat (500) @(posedge clk);
                $fatal(1, "model: the search did not finish");
            end
        join_any
        disable fork;
        trimmed = trim_code;
        $display("trimmed_code = %0d", trimmed);

        // each code's loop, gate over emf
        for (int code = 0; code < 8; code++) begin
            find_peak(3'(code), peak_hz, peak_gain);
            loop_q(3'(code), peak_hz, q);
            $display("code %0d: chain peak %.2f MHz, gain %.3f; loop q %.2f and gate over emf %.3f about it",
                     code, peak_hz / 1.0e6, peak_gain, q, 2.0 * rx.loop.gate / emf);
        end

        find_peak(trimmed, peak_hz, peak_gain);
        find_peak(RESET_CODE, before_hz, peak_gain);
        fine      = trimmed;
        frequency = target_hz;
        #1 pad_gain = rf_out / pad;
        $display("centre_error_pct = %.4f", 100.0 * (peak_hz > target_hz ? peak_hz - target_hz : target_hz - peak_hz) / target_hz);
        $display("centre_error_before_pct = %.4f", 100.0 * (before_hz > target_hz ? before_hz - target_hz : target_hz - before_hz) / target_hz);
        $display("pad_gain_db = %.4f", 20.0 * $log10(pad_gain));
        $finish;
    end

endmodule
