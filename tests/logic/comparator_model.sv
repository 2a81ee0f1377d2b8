`timescale 1ns / 1ps

// behavioural detector, sample capacitors and comparator
module comparator_model (
    input  logic [1:0] band,
    input  logic [2:0] fine_code,
    input  logic       det_en,
    input  logic       track_a,
    input  logic       track_b,
    input  logic       cmp_clk,
    output logic       cmp_out
);

    real level [0:3][0:7];
    real cap_a;
    real cap_b;
    real best_level;
    logic best_valid;
    logic best_cap_a;
    logic [2:0] tracked_code;
    logic armed_a;
    logic armed_b;
    int errors;

    initial begin
        cap_a = 0.0;
        cap_b = 0.0;
        best_level = 0.0;
        best_valid = 1'b0;
        best_cap_a = 1'b0;
        armed_a = 1'b0;
        armed_b = 1'b0;
        errors = 0;
        cmp_out = 1'bx;
    end

    always @(posedge det_en) best_valid = 1'b0;

    // a capacitor that holds the best level must never track again, and the
    // code is read just after the edge that moves it together with the track line
    always @(posedge track_a) begin
        #1 tracked_code = fine_code;
        armed_a = 1'b1;
        if (best_valid && best_cap_a) begin
            errors++;
            $display("model: track_a rose on the best level at %0t", $time);
        end
    end

    always @(posedge track_b) begin
        #1 tracked_code = fine_code;
        armed_b = 1'b1;
        if (best_valid && !best_cap_a) begin
            errors++;
            $display("model: track_b rose on the best level at %0t", $time);
        end
    end

    // the release from reset is no capture
    always @(negedge track_a) if (armed_a) capture(1'b1);
    always @(negedge track_b) if (armed_b) capture(1'b0);

    task automatic capture(input logic on_a);
        real value;
        if (fine_code !== tracked_code) begin
            errors++;
            $display("model: fine_code moved while tracking at %0t", $time);
        end
        value = level[band][fine_code];
        if (on_a)
            cap_a = value;
        else
            cap_b = value;
        if (!best_valid || value > best_level) begin
            best_valid = 1'b1;
            best_level = value;
            best_cap_a = on_a;
        end
    endtask

    // output resolves after the strobe rises and is unknown while reset
    always @(posedge cmp_clk) begin
        if (track_a || track_b) begin
            errors++;
            $display("model: strobe while tracking at %0t", $time);
        end
        #2 cmp_out = (cap_a > cap_b);
    end

    always @(negedge cmp_clk) #1 cmp_out = 1'bx;

endmodule
