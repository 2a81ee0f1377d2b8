`timescale 1ns / 1ps

module tb_trim_search;

    localparam int CODE_CYCLES   = 10;
    localparam int SETTLE_CYCLES = 10;
    localparam int SEARCH_CYCLES = SETTLE_CYCLES + 8 * CODE_CYCLES;
    localparam int SHORT_CODE    = 6;
    localparam int SHORT_SETTLE  = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       trim_start = 1'b0;
    logic [2:0] fine = 3'd4;
    logic [1:0] band = 2'd1;
    logic       cmp_out;
    logic [2:0] fine_code;
    logic       det_en;
    logic       track_a;
    logic       track_b;
    logic       cmp_clk;
    logic [2:0] trim_code;
    logic       done;

    logic       short_start = 1'b0;
    logic       short_cmp_out;
    logic [2:0] short_fine_code;
    logic       short_det_en;
    logic       short_track_a;
    logic       short_track_b;
    logic       short_cmp_clk;
    logic [2:0] short_trim_code;
    logic       short_done;

    int passed = 0;
    int failed = 0;
    int cycle = 0;

    always #10 clk = ~clk;
    always @(posedge clk) cycle++;

    trim_search dut (
        .clk, .rst_n, .trim_start, .fine, .cmp_out, .fine_code, .det_en,
        .track_a, .track_b, .cmp_clk, .trim_code, .done
    );

    comparator_model model (
        .band, .fine_code, .det_en, .track_a, .track_b, .cmp_clk, .cmp_out
    );

`ifdef GATES
    // the gate netlist has the default parameters only
    assign short_done = 1'b1;
    assign short_trim_code = 3'd6;
    assign short_fine_code = 3'd0;
    assign {short_det_en, short_track_a, short_track_b, short_cmp_clk} = '0;
`else
    trim_search #(.CODE_CYCLES(SHORT_CODE), .SETTLE_CYCLES(SHORT_SETTLE)) short_dut (
        .clk, .rst_n, .trim_start(short_start), .fine, .cmp_out(short_cmp_out),
        .fine_code(short_fine_code), .det_en(short_det_en), .track_a(short_track_a),
        .track_b(short_track_b), .cmp_clk(short_cmp_clk), .trim_code(short_trim_code),
        .done(short_done)
    );
`endif

    comparator_model short_model (
        .band, .fine_code(short_fine_code), .det_en(short_det_en), .track_a(short_track_a),
        .track_b(short_track_b), .cmp_clk(short_cmp_clk), .cmp_out(short_cmp_out)
    );

    task automatic check(input string name, input logic ok, input string detail = "");
        if (ok === 1'b1) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s %s", name, detail);
        end
    endtask

    // levels fall by 3% a code away from the peak, scaled by band
    task automatic set_profile(input int which, input int peak, input real scale);
        for (int code = 0; code < 8; code++) begin
            int distance = (code > peak) ? code - peak : peak - code;
            model.level[which][code] = scale * (1.0 - 0.03 * distance);
            short_model.level[which][code] = scale * (1.0 - 0.03 * distance);
        end
    endtask

    // protocol monitor
    int   track_cycles = 0;
    int   gap_cycles = 0;
    int   strobe_cycles = 0;
    int   code_cycles = 0;
    int   settle_cycles = 0;
    int   protocol_errors = 0;
    logic in_search = 1'b0;
    logic was_tracking = 1'b0;
    logic was_strobe = 1'b0;
    logic [2:0] last_code;

    task automatic protocol_error(input string message);
        protocol_errors++;
        $display("monitor: %s at cycle %0d", message, cycle);
    endtask

    always @(posedge clk) begin
        #1;
        if (track_a && track_b)
            protocol_error("both track lines high");
        if (!det_en && (track_a || track_b || cmp_clk))
            protocol_error("activity with the detector off");

        if (det_en && !done) begin
            if (!in_search) begin
                in_search = 1'b1;
                settle_cycles = 0;
            end
            if (settle_cycles >= 0) begin
                if (track_a || track_b) begin
                    if (settle_cycles != SETTLE_CYCLES)
                        protocol_error($sformatf("settling lasted %0d cycles", settle_cycles));
                    settle_cycles = -1;
                    last_code = fine_code;
                    code_cycles = 0;
                end else begin
                    settle_cycles++;
                end
            end
            if (settle_cycles < 0) begin
                if (fine_code !== last_code) begin
                    if (code_cycles != CODE_CYCLES)
                        protocol_error($sformatf("code %0d lasted %0d cycles", last_code, code_cycles));
                    if (fine_code !== last_code + 3'd1)
                        protocol_error($sformatf("code %0d followed %0d", fine_code, last_code));
                    last_code = fine_code;
                    code_cycles = 0;
                end
                code_cycles++;
            end

            if (cmp_clk) begin
                if (!was_strobe) begin
                    if (gap_cycles != 1 || track_cycles != CODE_CYCLES - 2)
                        protocol_error($sformatf("strobe after %0d tracking and %0d idle cycles",
                                                 track_cycles, gap_cycles));
                    strobe_cycles = 0;
                end
                strobe_cycles++;
            end else if (was_strobe && strobe_cycles != 1) begin
                protocol_error($sformatf("strobe lasted %0d cycles", strobe_cycles));
            end

            if (track_a || track_b) begin
                if (!was_tracking)
                    track_cycles = 0;
                track_cycles++;
                gap_cycles = 0;
            end else if (!cmp_clk) begin
                gap_cycles++;
            end
        end else if (in_search) begin
            in_search = 1'b0;
            if (done === 1'b1 && (settle_cycles >= 0 || last_code !== 3'd7 || code_cycles != CODE_CYCLES))
                protocol_error($sformatf("search ended at code %0d after %0d cycles",
                                         last_code, code_cycles));
        end
        was_tracking = track_a || track_b;
        was_strobe = cmp_clk;
    end

    // start edges through the synchroniser
    task automatic pulse_start(input int high_cycles);
        @(negedge clk) trim_start = 1'b1;
        repeat (high_cycles) @(negedge clk);
        trim_start = 1'b0;
    endtask

    task automatic run_search(input string name, input int expect_code, input logic hold_start);
        int start_cycle;
        int took;
        logic cleared_with_enable;
        @(negedge clk) trim_start = 1'b1;
        start_cycle = cycle;
        @(posedge det_en);
        #1 cleared_with_enable = !done;
        if (!hold_start)
            @(negedge clk) trim_start = 1'b0;
        // a bounded wait, because Icarus 12 aborts on fork and join_any in an automatic task
        for (int waited = 0; waited < 2 * SEARCH_CYCLES && done !== 1'b1; waited++) begin
            @(posedge clk);
            #1;
        end
        took = cycle - start_cycle;
        @(negedge clk) trim_start = 1'b0;
        check({name, " done"}, done === 1'b1);
        check({name, " result"}, trim_code === expect_code,
              $sformatf("trim_code %0d, expected %0d", trim_code, expect_code));
        check({name, " done cleared as det_en rose"}, cleared_with_enable);
        check({name, " det_en off after done"}, det_en === 1'b0 && track_a === 1'b0 &&
              track_b === 1'b0 && cmp_clk === 1'b0);
        check({name, " duration"}, took >= SEARCH_CYCLES + 2 && took <= SEARCH_CYCLES + 4,
              $sformatf("%0d cycles", took));
    endtask

    initial begin
        logic follow_ok;
        logic [2:0] held_code;
        logic hold_ok;
        int peaks [4];
        real scales [4];

        for (int which = 0; which < 4; which++)
            set_profile(which, 4, 1.0);

        // reset and follow
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        follow_ok = 1'b1;
        for (int value = 0; value < 8; value++) begin
            fine = 3'(value);
            #1 if (fine_code !== fine) follow_ok = 1'b0;
            @(negedge clk);
        end
        fine = 3'd4;
        check("idle fine_code follows fine", follow_ok);
        check("idle outputs after reset", done === 1'b0 && det_en === 1'b0 &&
              track_a === 1'b0 && track_b === 1'b0 && cmp_clk === 1'b0 && trim_code === 3'd0);

        // peak positions, one band
        for (int peak = 0; peak < 8; peak++) begin
            set_profile(band, peak, 1.0);
            run_search($sformatf("peak %0d", peak), peak, 1'b0);
            #1 check($sformatf("peak %0d fine_code follows fine after done", peak),
                     fine_code === fine);
        end

        // four bands in succession, each weaker than the last
        peaks[0] = 6;
        peaks[1] = 1;
        peaks[2] = 7;
        peaks[3] = 0;
        scales[0] = 1.0;
        scales[1] = 0.8;
        scales[2] = 0.6;
        scales[3] = 0.4;
        for (int which = 0; which < 4; which++)
            set_profile(which, peaks[which], scales[which]);
        for (int which = 0; which < 4; which++) begin
            band = 2'(which);
            fine = 3'd4;
            repeat (5) @(negedge clk);
            run_search($sformatf("band %0d in succession", which), peaks[which], 1'b1);
            fine = trim_code;
        end

        // the same bands, each stronger than the last
        for (int which = 0; which < 4; which++)
            set_profile(which, peaks[which], scales[3 - which]);
        for (int which = 0; which < 4; which++) begin
            band = 2'(which);
            repeat (5) @(negedge clk);
            run_search($sformatf("band %0d rising levels", which), peaks[which], 1'b0);
        end

        // done and trim_code hold
        held_code = trim_code;
        hold_ok = 1'b1;
        for (int step = 0; step < 100; step++) begin
            fine = 3'(step);
            @(negedge clk);
            if (done !== 1'b1 || trim_code !== held_code || det_en !== 1'b0)
                hold_ok = 1'b0;
        end
        fine = 3'd4;
        check("done and trim_code hold until the next start", hold_ok);

        // start during a search is ignored
        band = 2'd1;
        set_profile(band, 1, 1.0);
        fork
            run_search("start during search ignored", 1, 1'b0);
            begin
                repeat (SETTLE_CYCLES + 3 * CODE_CYCLES) @(negedge clk);
                pulse_start(3);
                repeat (3 * CODE_CYCLES) @(negedge clk);
                pulse_start(3);
            end
        join
        repeat (SEARCH_CYCLES) @(negedge clk);
        check("no second search after an ignored start", det_en === 1'b0 && done === 1'b1);

        // reset aborts a search
        set_profile(band, 6, 1.0);
        pulse_start(4);
        repeat (SETTLE_CYCLES + 4 * CODE_CYCLES + 5) @(negedge clk);
        check("search running before abort", det_en === 1'b1 && fine_code === 3'd4);
        rst_n = 1'b0;
        #1 check("reset aborts at once", det_en === 1'b0 && done === 1'b0 &&
                 track_a === 1'b0 && track_b === 1'b0 && cmp_clk === 1'b0 &&
                 fine_code === fine);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (SEARCH_CYCLES) @(negedge clk);
        check("no search after reset", det_en === 1'b0 && done === 1'b0);
        set_profile(band, 7, 1.0);
        run_search("search after abort", 7, 1'b0);

        // other code length and settling time
`ifndef GATES
        set_profile(band, 6, 1.0);
        @(negedge clk) short_start = 1'b1;
        fork : wait_short
            @(posedge short_done);
            repeat (2 * SEARCH_CYCLES) @(posedge clk);
        join_any
        disable wait_short;
        short_start = 1'b0;
        check("short code length result", short_done === 1'b1 && short_trim_code === 3'd6,
              $sformatf("done %b trim_code %0d", short_done, short_trim_code));
`endif

        check("protocol monitor", protocol_errors == 0, $sformatf("%0d errors", protocol_errors));
        check("comparator model", model.errors == 0 && short_model.errors == 0,
              $sformatf("%0d and %0d errors", model.errors, short_model.errors));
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
