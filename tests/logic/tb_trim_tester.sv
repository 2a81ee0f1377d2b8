`timescale 1ns / 1ps

module tb_trim_tester;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] band;
    logic       trim_start;
    logic [2:0] fine;
    logic       stored;
    logic       cmp_out;
    logic [2:0] fine_code;
    logic       det_en;
    logic       track_a;
    logic       track_b;
    logic       cmp_clk;
    logic [2:0] trim_code;
    logic       done;

    int passed = 0;
    int failed = 0;
    int peaks [4];

    initial begin
        peaks[0] = 6;
        peaks[1] = 1;
        peaks[2] = 7;
        peaks[3] = 0;
    end

    always #10 clk = ~clk;

    trim_tester #(.BAND(1), .RUNS(4)) tester (
        .clk, .done, .trim_code, .band, .trim_start, .fine, .stored
    );

    trim_search dut (
        .clk, .rst_n, .trim_start, .fine, .cmp_out, .fine_code, .det_en,
        .track_a, .track_b, .cmp_clk, .trim_code, .done
    );

    comparator_model model (
        .band, .fine_code, .det_en, .track_a, .track_b, .cmp_clk, .cmp_out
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

    initial begin
        int distance;
        int expect_band;
        logic timed_out;

        // each band weaker than the one before
        for (int which = 0; which < 4; which++)
            for (int code = 0; code < 8; code++) begin
                distance = (code > peaks[which]) ? code - peaks[which] : peaks[which] - code;
                model.level[which][code] = (1.0 - 0.2 * which) * (1.0 - 0.03 * distance);
            end

        #1 check("untrimmed pins", fine === 3'd4 && band === 2'd1 && trim_start === 1'b0 &&
                 stored === 1'b0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        for (int run = 0; run < 4; run++) begin
            expect_band = (1 + run) % 4;
            timed_out = 1'b1;
            fork : wait_stored
                begin
                    @(posedge stored);
                    timed_out = 1'b0;
                end
                repeat (400) @(posedge clk);
            join_any
            disable wait_stored;
            #1 check($sformatf("run %0d stored", run), !timed_out);
            check($sformatf("run %0d band pins", run), band === 2'(expect_band),
                  $sformatf("band %0d", band));
            check($sformatf("run %0d stored code", run),
                  fine === 3'(peaks[expect_band]) && trim_code === fine,
                  $sformatf("fine %0d trim_code %0d, expected %0d", fine, trim_code,
                            peaks[expect_band]));
            check($sformatf("run %0d trim_start released", run), trim_start === 1'b0);
            if (run < 3) begin
                @(negedge stored);
                #1 check($sformatf("run %0d pins back to untrimmed", run), fine === 3'd4);
            end
        end

        repeat (300) @(negedge clk);
        check("no fifth run", stored === 1'b1 && det_en === 1'b0 && trim_start === 1'b0);
        check("comparator model", model.errors == 0, $sformatf("%0d errors", model.errors));
        $display("END %0d passed, %0d failed", passed, failed);
        $finish;
    end

    // watchdog
    initial begin
        #1ms;
        $display("FAIL watchdog ran out");
        $finish;
    end

endmodule
