`timescale 1ns / 1ps

module trim_tester #(
    parameter int BAND         = 1,
    parameter int RUNS         = 1,
    parameter int START_CYCLES = 3,
    parameter int HOLD_CYCLES  = 20,
    parameter int UNTRIMMED    = 4
) (
    input  logic       clk,
    input  logic       done,
    input  logic [2:0] trim_code,
    output logic [1:0] band,
    output logic       trim_start,
    output logic [2:0] fine,
    output logic       stored
);

    typedef enum logic [2:0] {
        SETUP,
        START,
        WAIT_LOW,
        WAIT_HIGH,
        HOLD,
        FINISHED
    } step_t;

    step_t step;
    int    run;
    int    count;

    initial begin
        step = SETUP;
        run = 0;
        count = 0;
        band = 2'(BAND);
        fine = 3'(UNTRIMMED);
        trim_start = 1'b0;
        stored = 1'b0;
    end

    always @(posedge clk) begin
        case (step)
            SETUP: begin
                band <= 2'(BAND + run);
                count <= count + 1;
                if (count == START_CYCLES - 1) begin
                    count <= 0;
                    step <= START;
                end
            end

            // trim_start is held through the search and must not restart it
            START: begin
                trim_start <= 1'b1;
                step <= WAIT_LOW;
            end

            WAIT_LOW: if (done === 1'b0) step <= WAIT_HIGH;

            WAIT_HIGH: begin
                if (done === 1'b1) begin
                    trim_start <= 1'b0;
                    fine <= trim_code;
                    stored <= 1'b1;
                    $display("trim_tester: band %0d trim_code %0d at %0t", band, trim_code, $time);
                    step <= HOLD;
                end
            end

            HOLD: begin
                count <= count + 1;
                if (count == HOLD_CYCLES - 1) begin
                    count <= 0;
                    if (run + 1 < RUNS) begin
                        run <= run + 1;
                        fine <= 3'(UNTRIMMED);
                        stored <= 1'b0;
                        step <= SETUP;
                    end else begin
                        step <= FINISHED;
                    end
                end
            end

            default: ;
        endcase
    end

endmodule
