`timescale 1ns / 1ps

module tb_logic_model;

    localparam int  CODE_CYCLES   = 10;
    localparam int  SETTLE_CYCLES = 10;
    localparam int  SEARCH_CYCLES = SETTLE_CYCLES + 8 * CODE_CYCLES;
    localparam real LONGEST_HOLD  = 1.4e-6;

    // peak codes in succession and on the way back, band 3 first
    localparam logic [11:0] BAND_PEAKS   = {3'd0, 3'd7, 3'd1, 3'd6};
    localparam logic [11:0] RETURN_PEAKS = {3'd4, 3'd2, 3'd5, 3'd3};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic [2:0] fine = 3'd4;
    logic [2:0] trim_code;
    logic       done;
    real        frequency;
    real        emf;
    wire real   pad;
    wire real   rf_out;

    int passed = 0;
    int failed = 0;
    int cycle = 0;

    always #10 clk = ~clk;
    always @(posedge clk) cycle++;

    rx_model rx (.clk, .rst_n, .trim_start, .fine, .frequency, .emf, .trim_code, .done, .pad, .rf_out);

    task automatic check(input string name, input logic ok, input string detail = "");
        if (ok === 1'b1) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    function automatic real band_hz(input int band);
        case (band)
            0:       return 1070.0e6;
            1:       return 830.0e6;
            2:       return 710.0e6;
            default: return 640.0e6;
        endcase
    endfunction

    // emf of the 50 ohm source for an available power in dBm
    function automatic real source_emf(input real dbm);
        return $sqrt(8.0 * rx.loop.source_ohms * 1.0e-3 * 10.0 ** (dbm / 10.0));
    endfunction

    wire [11:0] outputs = {rx.fine_code, rx.det_en, rx.track_a, rx.track_b, rx.cmp_clk, trim_code, done};

    function automatic logic known();
        return (^outputs) !== 1'bx;
    endfunction

    function automatic logic idle_outputs();
        return rx.det_en === 1'b0 && rx.track_a === 1'b0 && rx.track_b === 1'b0 && rx.cmp_clk === 1'b0;
    endfunction

    // fitted loop and tone
    int  fitted_band;
    real fitted_hz;
    real tone_dbm [4];
    real fitted_k [8];
    real fitted_l [8];
    real fitted_r [8];
    real fitted_cg [8];
    real fitted_cp [8];
    real fitted_gp [8];
    int  band_now;

    // another band is the fitted loop scaled in frequency, so that every reactance at that band's
    // target equals the fitted one at the fitted target; only the tone level is the band's own
    task automatic set_band(input int band);
        real ratio;
        ratio = fitted_hz / band_hz(band);
        for (int code = 0; code < 8; code++) begin
            rx.loop.k[code]  = fitted_k[code];
            rx.loop.l[code]  = ratio * fitted_l[code];
            rx.loop.r[code]  = fitted_r[code];
            rx.loop.cg[code] = ratio * fitted_cg[code];
            rx.loop.cp[code] = ratio * fitted_cp[code];
            rx.loop.gp[code] = fitted_gp[code];
        end
        emf      = source_emf(tone_dbm[band]);
        band_now = band;
    endtask

    task automatic copy_loop(input int from, input int to);
        rx.loop.k[to]  = rx.loop.k[from];
        rx.loop.l[to]  = rx.loop.l[from];
        rx.loop.r[to]  = rx.loop.r[from];
        rx.loop.cg[to] = rx.loop.cg[from];
        rx.loop.cp[to] = rx.loop.cp[from];
        rx.loop.gp[to] = rx.loop.gp[from];
    endtask

    // rf_out at every code with the search idle, since fine_code then follows fine
    real amplitude [8];

    task automatic measure_codes();
        logic [2:0] kept;
        kept = fine;
        for (int code = 0; code < 8; code++) begin
            fine = 3'(code);
            #1 amplitude[code] = rf_out;
        end
        fine = kept;
        #1;
    endtask

    // detector level between a code and the strongest code outside a pair, in volts
    function automatic real margin(input int code, input int partner);
        real other;
        other = 0.0;
        for (int index = 0; index < 8; index++)
            if (index != code && index != partner && amplitude[index] > other)
                other = amplitude[index];
        return rx.detector.slope * (amplitude[code] * amplitude[code] - other * other);
    endfunction

    // tone where a code, or a pair of equal codes, leads the rest by the most, within 10% of the
    // band target in steps of 0.1%
    task automatic place_tone(input int code, input int partner);
        real best_hz;
        real best;
        best = -1.0;
        best_hz = band_hz(band_now);
        for (int step = -100; step <= 100; step++) begin
            frequency = band_hz(band_now) * (1.0 + 1.0e-3 * step);
            measure_codes();
            if (margin(code, partner) > best) begin
                best    = margin(code, partner);
                best_hz = frequency;
            end
        end
        frequency = best_hz;
        measure_codes();
    endtask

    // a decision must not hang on the comparator's offset or the droop of the longest hold
    function automatic real decisive();
        real droop;
        droop = rx.sample_a.droop < 0.0 ? -rx.sample_a.droop : rx.sample_a.droop;
        return 5.0 * ((rx.comparator.offset < 0.0 ? -rx.comparator.offset : rx.comparator.offset)
                      + droop * LONGEST_HOLD);
    endfunction

    // captures of the present search
    logic       captured [8];
    logic       captured_on_b [8];
    real        captured_level [8];
    int         protocol_errors = 0;
    int         enable_rises = 0;

    task automatic protocol_error(input string message);
        protocol_errors++;
        $display("monitor: %s at cycle %0d", message, cycle);
    endtask

    always @(posedge rx.det_en) begin
        enable_rises++;
        for (int code = 0; code < 8; code++)
            captured[code] = 1'b0;
    end

    task automatic capture(input logic on_b);
        if (rst_n === 1'b1) begin
            captured[rx.fine_code]       = 1'b1;
            captured_on_b[rx.fine_code]  = on_b;
            captured_level[rx.fine_code] = rx.level;
        end
    endtask

    always @(negedge rx.track_a) capture(1'b0);
    always @(negedge rx.track_b) capture(1'b1);

    // the capacitor that starts tracking must not hold the strongest level so far
    task automatic check_other(input logic on_b);
        real strongest;
        real other;
        logic any;
        #1 any = 1'b0;
        strongest = 0.0;
        for (int code = 0; code < 8; code++)
            if (captured[code] && (!any || captured_level[code] < strongest)) begin
                any = 1'b1;
                strongest = captured_level[code];
            end
        other = on_b ? rx.hold_a : rx.hold_b;
        if (rst_n === 1'b1 && any && (other - strongest > 1.0e-3 || strongest - other > 1.0e-3))
            protocol_error($sformatf("code %0d tracks over the best level", rx.fine_code));
    endtask

    always @(posedge rx.track_a) check_other(1'b0);
    always @(posedge rx.track_b) check_other(1'b1);

    always @(posedge clk) begin
        #1;
        if (rx.track_a === 1'b1 && rx.track_b === 1'b1)
            protocol_error("both capacitors track");
        if (rx.cmp_clk === 1'b1 && (rx.track_a === 1'b1 || rx.track_b === 1'b1))
            protocol_error("strobe while tracking");
        if (rx.det_en !== 1'b1 && (rx.track_a === 1'b1 || rx.track_b === 1'b1 || rx.cmp_clk === 1'b1))
            protocol_error("activity with the detector off");
    end

    task automatic pulse_start(input int high_cycles);
        @(negedge clk) trim_start = 1'b1;
        repeat (high_cycles) @(negedge clk);
        trim_start = 1'b0;
    endtask

    // trim_start is held through the search as the tester does, or pulsed
    task automatic run_search(input string name, input logic hold_start);
        int   start_cycle;
        int   took;
        logic cleared;
        @(negedge clk) trim_start = 1'b1;
        start_cycle = cycle;
        if (!hold_start) begin
            repeat (3) @(negedge clk);
            trim_start = 1'b0;
        end
        cleared = 1'b0;
        for (int count = 0; count < 2 * SEARCH_CYCLES && !(cleared && done === 1'b1); count++) begin
            @(posedge clk);
            #1 if (done === 1'b0) cleared = 1'b1;
        end
        took = cycle - start_cycle;
        @(negedge clk) trim_start = 1'b0;
        #1 check({name, ": done and idle"}, done === 1'b1 && idle_outputs() && rx.fine_code === fine &&
                 took >= SEARCH_CYCLES + 2 && took <= SEARCH_CYCLES + 4,
                 $sformatf("done %b, outputs %b after %0d cycles", done, outputs, took));
    endtask

    // the placed code must lead the rest decisively
    task automatic peak_case(input string name, input int code, input logic hold_start);
        place_tone(code, code);
        check({name, ": placed"}, margin(code, code) > decisive(),
              $sformatf("%.3f mV over the next code at %.2f MHz, %.3f mV needed", 1.0e3 * margin(code, code),
                        frequency / 1.0e6, 1.0e3 * decisive()));
        run_search(name, hold_start);
        check({name, ": trim_code"}, trim_code === 3'(code), $sformatf("got %0d", trim_code));
    endtask

    // On equal levels the comparator's positive offset keeps cmp_out low, which the search reads as
    // hold_b being the stronger, and the code held on hold_b wins. The rule is judged only where the
    // older level's droop stays below the offset, because that droop counts against it.
    task automatic tie_case(input int first, input int second);
        string name;
        int    expected;
        real   drift;
        name = $sformatf("tie %0d and %0d", first, second);
        set_band(fitted_band);
        copy_loop(first, second);
        place_tone(first, second);
        check({name, ": equal and strongest"}, amplitude[first] == amplitude[second] &&
              margin(first, second) > decisive(),
              $sformatf("rf_out %.6f and %.6f V, %.3f mV over the rest", amplitude[first], amplitude[second],
                        1.0e3 * margin(first, second)));
        run_search(name, 1'b0);
        check({name, ": one of the two"}, trim_code === 3'(first) || trim_code === 3'(second),
              $sformatf("trim_code %0d", trim_code));
        drift = rx.sample_a.droop * (second - first) * CODE_CYCLES * 20.0e-9;
        drift = drift < 0.0 ? -drift : drift;
        expected = (captured[first] && captured_on_b[first]) ? first : second;
        check({name, ": code on hold_b wins"}, captured[first] && captured[second] &&
              captured_on_b[first] != captured_on_b[second] && drift < rx.comparator.offset &&
              trim_code === 3'(expected),
              $sformatf("trim_code %0d, hold_b held code %0d, droop %.3f mV against offset %.3f mV",
                        trim_code, expected, 1.0e3 * drift, 1.0e3 * rx.comparator.offset));
    endtask

    initial begin
        int rises;
        logic held_known;
        real dbm;

        // fitted values, once the model has read them
        #1;
        fitted_hz = model_parameters::value("target_hz");
        fitted_band = -1;
        for (int band = 0; band < 4; band++) begin
            if (!$value$plusargs($sformatf("tone_band%0d=%%g", band), dbm))
                $fatal(1, "logic bench: +tone_band%0d= is not given", band);
            tone_dbm[band] = dbm;
            if (fitted_hz == band_hz(band))
                fitted_band = band;
        end
        if (fitted_band < 0)
            $fatal(1, "logic bench: target_hz %g is no band target", fitted_hz);
        for (int code = 0; code < 8; code++) begin
            fitted_k[code]  = rx.loop.k[code];
            fitted_l[code]  = rx.loop.l[code];
            fitted_r[code]  = rx.loop.r[code];
            fitted_cg[code] = rx.loop.cg[code];
            fitted_cp[code] = rx.loop.cp[code];
            fitted_gp[code] = rx.loop.gp[code];
        end
        check("tone level of the fitted band",
              source_emf(tone_dbm[fitted_band]) / model_parameters::value("tone_emf") - 1.0 < 1.0e-4 &&
              model_parameters::value("tone_emf") / source_emf(tone_dbm[fitted_band]) - 1.0 < 1.0e-4,
              $sformatf("band %0d tone %.6f V, fitted %.6f V", fitted_band, source_emf(tone_dbm[fitted_band]),
                        model_parameters::value("tone_emf")));
        set_band(fitted_band);
        frequency = fitted_hz;

        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check("idle after reset", known() && idle_outputs() && done === 1'b0 && trim_code === 3'd0 &&
              rx.fine_code === fine, $sformatf("outputs %b", outputs));

        // peak at each code
        for (int code = 0; code < 8; code++)
            peak_case($sformatf("peak %0d", code), code, 1'b0);

        // equal levels
        tie_case(2, 3);
        tie_case(5, 6);
        tie_case(1, 4);

        // start during a search
        set_band(fitted_band);
        rises = enable_rises;
        fork
            peak_case("restart", 5, 1'b0);
            begin
                @(posedge rx.det_en);
                repeat (SETTLE_CYCLES + 3 * CODE_CYCLES) @(negedge clk);
                pulse_start(3);
                repeat (3 * CODE_CYCLES) @(negedge clk);
                pulse_start(3);
            end
        join
        repeat (SEARCH_CYCLES) @(negedge clk);
        check("restart: one search only", enable_rises == rises + 1 && rx.det_en === 1'b0 && done === 1'b1 &&
              trim_code === 3'd5, $sformatf("%0d searches, trim_code %0d", enable_rises - rises, trim_code));

        // reset during a search, with the fine pins away from the search's code
        place_tone(6, 6);
        fine = 3'd1;
        pulse_start(4);
        repeat (SETTLE_CYCLES + 4 * CODE_CYCLES + 3) @(negedge clk);
        check("reset: search running", rx.det_en === 1'b1 && rx.fine_code === 3'd4 &&
              (rx.track_a === 1'b1 || rx.track_b === 1'b1), $sformatf("outputs %b", outputs));
        #3 rst_n = 1'b0;
        #1 check("reset: aborts at once", known() && idle_outputs() && done === 1'b0 && trim_code === 3'd0 &&
                 rx.fine_code === fine, $sformatf("outputs %b", outputs));
        held_known = 1'b1;
        repeat (5) begin
            @(negedge clk);
            if (!known() || !idle_outputs() || done !== 1'b0)
                held_known = 1'b0;
        end
        rst_n = 1'b1;
        rises = enable_rises;
        repeat (SEARCH_CYCLES) begin
            @(negedge clk);
            if (!known() || !idle_outputs() || done !== 1'b0 || rx.fine_code !== fine)
                held_known = 1'b0;
        end
        check("reset: known and idle after", held_known && enable_rises == rises, $sformatf("outputs %b", outputs));
        peak_case("reset: next search", 2, 1'b0);

        // four bands in succession, the tester way and then back with pulses
        for (int band = 0; band < 4; band++) begin
            set_band(band);
            fine = 3'd4;
            repeat (5) @(negedge clk);
            peak_case($sformatf("band %0d", band), BAND_PEAKS[3 * band +: 3], 1'b1);
            fine = trim_code;
            #1 check($sformatf("band %0d: fine_code follows", band), rx.fine_code === BAND_PEAKS[3 * band +: 3],
                     $sformatf("fine_code %0d", rx.fine_code));
        end
        for (int band = 3; band >= 0; band--) begin
            set_band(band);
            repeat (5) @(negedge clk);
            peak_case($sformatf("band %0d back", band), RETURN_PEAKS[3 * band +: 3], 1'b0);
        end

        check("protocol", protocol_errors == 0, $sformatf("%0d errors", protocol_errors));
        $display("END %0d passed, %0d failed", passed, failed);
        $finish;
    end

    // watchdog
    initial begin
        #2ms;
        $display("FAIL watchdog ran out");
        $finish;
    end

endmodule
