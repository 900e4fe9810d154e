// SAR controller for the bias trim. It runs on the falling edge of clk, because the
// comparator latch evaluates on the rising edge and each trial gets the half period after
// the falling edge to settle. Once the synchronised run has been high for two samples we wait
// four cycles, then decide one code bit per cycle from cmp (high means the current is too
// high, so the trial bit is cleared), MSB first, and finally hold the code, raise ready and
// drop cal_en. A low run seen at two clock edges in a row, rising or falling, puts it back
// in reset, so a dip of run shorter than half a period is ignored and the trim survives a
// legal supply step. Before ready, a low run also resets at once, so the trim string sits at
// mid-scale from power-up and the start-up block's supply check sees the mid-scale current.
// A search that ends at code 0 or 127 has failed (an open or shorted calibration pin), since
// every corner calibrates well inside the range: ready stays low, the code goes back to
// mid-scale and cal_en falls, until run falls or the search is tried again 256 periods
// later. So have two searches in a row that a dip of run cut off at a trial of 112 or more,
// a code that no corner calibrates to: the start-up block's supply check follows the trial
// code and drops run there at the lowest supply when the pin is shorted, which would
// otherwise restart the search every 90 us. A low run seen at two edges clears that count.

module sar_ctrl (
    input  logic       clk,
    input  logic       cmp,
    input  logic       run,
    output logic [6:0] code,
    output logic       cal_en,
    output logic       ready
);

    localparam logic [6:0] MIDSCALE = 7'b1000000;
    localparam int SETTLE_CYCLES = 4;
    localparam int RETRY_CYCLES  = 256;

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SEARCH,
        DONE,
        FAILED
    } state_t;

    logic       run_meta;
    logic       run_sync;
    logic       run_last;
    state_t     state;
    logic [1:0] settle_count;
    logic [7:0] retry_count;
    logic       retry;
    logic [6:0] trial;
    logic [6:0] decided;
    logic [6:0] next_trial;

    logic       restart_n;
    logic       run_low;
    logic       at_end;

    logic       run_raw_meta;
    logic       run_raw;
    logic       run_raw_last;
    logic       high_trial;
    logic [1:0] cut_count;

    logic       run_at_rise;
    logic       rise_fall_low;
    logic       low_twice;

    assign decided    = cmp ? (code & ~trial) : code;
    assign next_trial = decided | (trial >> 1);
    assign at_end     = (decided == 7'd0) || (decided == 7'd127);
    assign run_low    = !run_sync && !run_last;
    assign low_twice  = (!run_raw_meta && !run_at_rise) || rise_fall_low;
    assign retry      = (state == FAILED) && (retry_count == 8'(RETRY_CYCLES - 1));

    // Only an uncalibrated controller restarts straight from run. Once ready is high the
    // restart goes through the filter, because ready stays out of this reset and falls
    // only on two low samples.
    assign restart_n = run | ready;

    always_ff @(negedge clk or negedge restart_n) begin
        if (!restart_n) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
            run_last <= 1'b0;
        end else begin
            run_meta <= run;
            run_sync <= run_meta;
            run_last <= run_sync;
        end
    end

    always_ff @(negedge clk or negedge restart_n) begin
        if (!restart_n) begin
            state        <= IDLE;
            settle_count <= '0;
            retry_count  <= '0;
            trial        <= MIDSCALE;
            code         <= MIDSCALE;
            cal_en       <= 1'b1;
        end else if (run_low || low_twice) begin
            state        <= IDLE;
            settle_count <= '0;
            retry_count  <= '0;
            trial        <= MIDSCALE;
            code         <= MIDSCALE;
            cal_en       <= 1'b1;
        end else begin
            case (state)
                IDLE: begin
                    if (run_sync && run_last) begin
                        if (cut_count == 2'd2) begin
                            state       <= FAILED;
                            cal_en      <= 1'b0;
                            retry_count <= '0;
                        end else begin
                            state        <= SETTLE;
                            settle_count <= 2'd1;
                        end
                    end
                end

                SETTLE: begin
                    if (settle_count == 2'(SETTLE_CYCLES - 1)) begin
                        state <= SEARCH;
                    end
                    settle_count <= settle_count + 2'd1;
                end

                SEARCH: begin
                    if (trial[0]) begin
                        code        <= at_end ? MIDSCALE : decided;
                        state       <= state_t'(at_end ? FAILED : DONE);
                        cal_en      <= 1'b0;
                        retry_count <= '0;
                    end else begin
                        code  <= next_trial;
                        trial <= trial >> 1;
                    end
                end

                // A slow supply ramp can cut searches off at a high trial until the supply
                // check clears that trial's current, so a failed search is tried again.
                FAILED: begin
                    retry_count <= retry_count + 8'd1;
                    if (retry) begin
                        state  <= IDLE;
                        trial  <= MIDSCALE;
                        cal_en <= 1'b1;
                    end
                end

                default: ;
            endcase
        end
    end

    // searches cut off by a dip of run at a high trial
    // These flops stay out of the restart, because the restart is what they count. A search
    // that set a trial of 112 or more at the last edge and is idle now was cut off there.
    always_ff @(negedge clk) begin
        run_raw_meta <= run;
        run_raw      <= run_raw_meta;
        run_raw_last <= run_raw;
        high_trial   <= (state == SEARCH) && !trial[0] && (next_trial >= 7'd112);
        if ((!run_raw && !run_raw_last) || low_twice || retry) begin
            cut_count <= 2'd0;
        end else if (high_trial && state == IDLE && cut_count != 2'd2) begin
            cut_count <= cut_count + 2'd1;
        end
    end

    // low run on two edges in a row
    // Flops power up at random, and with ready high the restart above is blocked, while at
    // the fast corners run rises about 14 us into the supply ramp, before a second falling
    // edge. So run is also sampled on the rising edge, and a low run seen at two edges in a
    // row, of either order, clears ready, the cut count and the search. A dip that only one
    // edge sees still leaves a calibrated trim alone. rise_fall_low takes run straight at the
    // falling edge into one flop, which has the next half period to settle.
    always_ff @(posedge clk) begin
        run_at_rise <= run;
    end

    always_ff @(negedge clk) begin
        rise_fall_low <= !run_at_rise && !run;
    end

    // ready gates the restart above, so it takes only the filtered reset
    always_ff @(negedge clk) begin
        if (run_low || low_twice) begin
            ready <= 1'b0;
        end else if (state == SEARCH && trial[0] && !at_end) begin
            ready <= 1'b1;
        end
    end

endmodule
