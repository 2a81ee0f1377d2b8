`timescale 1ns / 1ps

module tb_trim_reset;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n = 1'bx;
    logic       trim_start = 1'b0;
    logic [2:0] fine = 3'd4;
    logic       cmp_out = 1'b0;
    logic [2:0] fine_code;
    logic       det_en;
    logic       track_a;
    logic       track_b;
    logic       cmp_clk;
    logic [2:0] trim_code;
    logic       done;

    int passed = 0;
    int failed = 0;

    always #10 if (clock_on) clk = ~clk;

    trim_search dut (
        .clk, .rst_n, .trim_start, .fine, .cmp_out, .fine_code, .det_en,
        .track_a, .track_b, .cmp_clk, .trim_code, .done
    );

    wire [11:0] outputs = {fine_code, det_en, track_a, track_b, cmp_clk, trim_code, done};

    task automatic check(input string name, input logic ok);
        if (ok === 1'b1) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            $display("FAIL %s outputs %b", name, outputs);
        end
    endtask

    function automatic logic known();
        return (^outputs) !== 1'bx;
    endfunction

    // outputs known on every cycle for a number of cycles
    task automatic watch(input string name, input int cycles);
        logic ok = 1'b1;
        repeat (cycles) begin
            @(negedge clk);
            if (!known()) ok = 1'b0;
        end
        check(name, ok);
    endtask

    initial begin
        #5 check("outputs unknown before reset", !known());

        // reset with the clock stopped
        rst_n = 1'b0;
        #1 check("reset without a clock", known() && det_en === 1'b0 && done === 1'b0 &&
                 track_a === 1'b0 && track_b === 1'b0 && cmp_clk === 1'b0 &&
                 trim_code === 3'd0 && fine_code === fine);

        clock_on = 1'b1;
        watch("known while reset is held", 5);
        rst_n = 1'b1;
        watch("known after release", 20);

        // a search with a known comparator level
        trim_start = 1'b1;
        fork
            watch("known through a search", 130);
            forever @(posedge cmp_clk) #2 cmp_out = ~cmp_out;
        join_any
        disable fork;
        check("search finished", done === 1'b1);
        trim_start = 1'b0;

        // reset in the middle of a search
        @(negedge clk) trim_start = 1'b0;
        repeat (3) @(negedge clk);
        trim_start = 1'b1;
        repeat (60) @(negedge clk);
        rst_n = 1'b0;
        #1 check("reset during a search", known() && det_en === 1'b0 && done === 1'b0 &&
                 cmp_clk === 1'b0 && track_a === 1'b0 && track_b === 1'b0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        trim_start = 1'b0;
        watch("known after a second release", 20);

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
