`timescale 1ns / 1ps

module trim_search #(
    parameter int CODE_CYCLES   = 10,
    parameter int SETTLE_CYCLES = 10
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       trim_start,
    input  logic [2:0] fine,
    input  logic       cmp_out,
    output logic [2:0] fine_code,
    output logic       det_en,
    output logic       track_a,
    output logic       track_b,
    output logic       cmp_clk,
    output logic [2:0] trim_code,
    output logic       done
);

    localparam int COUNT_BITS = $clog2(CODE_CYCLES > SETTLE_CYCLES ? CODE_CYCLES : SETTLE_CYCLES);

    // track, then one idle cycle, then one strobe cycle
    localparam int TRACK_END = CODE_CYCLES - 3;
    localparam int STROBE    = CODE_CYCLES - 2;
    localparam int DECIDE    = CODE_CYCLES - 1;

    if (CODE_CYCLES < 4 || SETTLE_CYCLES < 1) begin : parameter_check
        $error("trim_search needs CODE_CYCLES of at least 4 and SETTLE_CYCLES of at least 1");
    end

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        MEASURE
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [2:0]            code;
    logic [2:0]            best_code;
    logic                  best_on_a;
    logic                  searching;
    logic [1:0]            reset_sync;
    logic [2:0]            start_sync;
    logic                  reset_n;
    logic                  start;
    logic                  win;
    logic                  next_best_on_a;

    // reset and start synchronisers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= '0;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n)
            start_sync <= '0;
        else
            start_sync <= {start_sync[1:0], trim_start};
    end

    assign start = start_sync[1] & ~start_sync[2];

    // the tracking capacitor wins on a higher level, and code 0 always wins
    assign win            = (code == 3'd0) | (cmp_out ^ best_on_a);
    assign next_best_on_a = win ? ~best_on_a : best_on_a;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= IDLE;
            count     <= '0;
            code      <= '0;
            best_code <= '0;
            best_on_a <= 1'b1;
            searching <= 1'b0;
            det_en    <= 1'b0;
            track_a   <= 1'b0;
            track_b   <= 1'b0;
            cmp_clk   <= 1'b0;
            trim_code <= '0;
            done      <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (start) begin
                        state     <= SETTLE;
                        count     <= '0;
                        code      <= '0;
                        best_on_a <= 1'b1;
                        searching <= 1'b1;
                        det_en    <= 1'b1;
                        done      <= 1'b0;
                    end
                end

                SETTLE: begin
                    if (count == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
                        state   <= MEASURE;
                        count   <= '0;
                        track_a <= ~best_on_a;
                        track_b <= best_on_a;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                MEASURE: begin
                    count <= count + 1'b1;
                    if (count == COUNT_BITS'(TRACK_END)) begin
                        track_a <= 1'b0;
                        track_b <= 1'b0;
                    end
                    if (count == COUNT_BITS'(STROBE))
                        cmp_clk <= 1'b1;
                    // cmp_out is read on the edge that drops cmp_clk, while the
                    // comparator still holds its decision
                    if (count == COUNT_BITS'(DECIDE)) begin
                        cmp_clk   <= 1'b0;
                        best_on_a <= next_best_on_a;
                        if (win)
                            best_code <= code;
                        count <= '0;
                        if (code == 3'd7) begin
                            state     <= IDLE;
                            searching <= 1'b0;
                            det_en    <= 1'b0;
                            trim_code <= win ? code : best_code;
                            done      <= 1'b1;
                        end else begin
                            code    <= code + 1'b1;
                            track_a <= ~next_best_on_a;
                            track_b <= next_best_on_a;
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    assign fine_code = searching ? code : fine;

endmodule
