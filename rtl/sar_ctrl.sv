// SAR controller for the bias trim. por_n clears every flop, and a search starts once run and
// vdd_ok have both been high for two falling edges of clk, waits four cycles, then decides one
// code bit a cycle, MSB first, from cmp sampled on the falling edge, going back to mid-scale
// whenever run or vdd_ok falls before the result. After the result, a rising recal, a settled
// change of vdd_high's band or the return of vdd_ok starts a tracking pass with ready held high:
// after four cycles it walks the code one step a cycle until cmp changes sign, a fall of vdd_ok
// puts back the code it started from, and a low run seen at two edges starts everything over.
// A search or pass that would end at code 0 or 127 fails, parking the code at mid-scale with
// ready and cal_en low.

module sar_ctrl (
    input  logic       clk,
    input  logic       cmp,
    input  logic       run,
    input  logic       por_n,
    input  logic       vdd_ok,
    input  logic       vdd_high,
    input  logic       recal,
    output logic [6:0] code,
    output logic       cal_en,
    output logic       ready
);

    localparam logic [6:0] MIDSCALE = 7'b1000000;
    localparam int SETTLE_CYCLES = 4;

    typedef enum logic [3:0] {
        IDLE,
        SETTLE,
        SEARCH,
        DONE,
        PASS_SETTLE,
        PASS_FIRST,
        PASS_DOWN,
        PASS_UP,
        WAIT_OK
    } state_t;

    state_t     state;
    logic [1:0] settle_count;
    logic [6:0] trial;
    logic       calibrated;
    logic       failed;
    logic [6:0] start_code;
    logic       band;
    logic [1:0] band_count;
    logic       tracking;

    logic       run_meta;
    logic       run_sync;
    logic       run_last;
    logic       ok_meta;
    logic       ok_sync;
    logic       ok_last;
    logic       high_meta;
    logic       high_sync;
    logic       recal_meta;
    logic       recal_sync;
    logic       recal_last;

    logic       held;
    logic       run_clear_n;
    logic       ok_clear_n;
    logic       ok_both;
    logic       enabled;
    logic       run_low;
    logic       last_bit;
    logic       restart;
    logic [6:0] decided;
    logic [6:0] next_trial;
    logic       at_end;

    logic       walking;
    logic       band_counting;
    logic       band_moved;
    logic       recal_rise;
    logic       pass_start;
    logic [6:0] stepped;
    logic       step_at_end;
    logic       step_taken;
    logic       pass_failed;

    // search
    assign decided    = cmp ? (code & ~trial) : code;
    assign next_trial = decided | (trial >> 1);
    assign at_end     = (decided == 7'd0) || (decided == 7'd127);
    assign last_bit   = (state == SEARCH) && trial[0];

    assign held    = calibrated || failed;
    assign ok_both = ok_sync && ok_last;
    assign enabled = run_sync && run_last && ok_both;
    assign run_low = !run_sync && !run_last;
    assign restart = !last_bit && (run_low || (!held && !enabled));

    // tracking pass
    assign walking = (state == PASS_FIRST) || (state == PASS_DOWN) || (state == PASS_UP);

    assign band_counting = calibrated && ok_both && (tracking || state == DONE);
    assign band_moved    = band_counting && (high_sync != band) && (band_count == 2'd3);
    assign recal_rise    = recal_sync && !recal_last;
    assign pass_start    = (state == DONE) && calibrated && ok_both && (band_moved || recal_rise);

    // A walk down ends without a step on the first low cmp; every other decision steps.
    assign stepped     = cmp ? code - 7'd1 : code + 7'd1;
    assign step_at_end = (stepped == 7'd0) || (stepped == 7'd127);
    assign step_taken  = walking && ok_both && !band_moved && !((state == PASS_DOWN) && !cmp);
    assign pass_failed = step_taken && step_at_end;

    // cal_en comes from flops only, so that it does not glitch as the state moves
    assign cal_en = !held || tracking;
    assign ready  = calibrated && vdd_ok;

    // synchronisers
    // Each is cleared asynchronously while its input is low, so that a fall, however short,
    // reaches the search at the next falling edge, and a rise only after two samples. run
    // stops clearing once a result is held, so that a dip of run that one edge sees leaves
    // the trim alone.
    // The search reads these flops with no further stage, so a clear that lands on a falling
    // edge can split the search flops for a period. The synchroniser then stays low for two
    // more edges, and the next one restarts them all. The last decision is the exception,
    // because a result outlives vdd_ok: there only calibrated or failed (one of them, by
    // at_end) reads the synchronisers, the code takes its last bit either way, and a search
    // that ends with neither set restarts one period later.
    // After a result the same holds for a pass: while vdd_ok's synchroniser is low, every edge
    // puts the code back to the pass's starting code, so a split edge is undone at the next.
    assign run_clear_n = por_n && (run || held);
    assign ok_clear_n  = por_n && vdd_ok;

    always_ff @(negedge clk or negedge run_clear_n) begin
        if (!run_clear_n) begin
            run_meta <= 1'b0;
            run_sync <= 1'b0;
            run_last <= 1'b0;
        end else begin
            run_meta <= run;
            run_sync <= run_meta;
            run_last <= run_sync;
        end
    end

    always_ff @(negedge clk or negedge ok_clear_n) begin
        if (!ok_clear_n) begin
            ok_meta <= 1'b0;
            ok_sync <= 1'b0;
            ok_last <= 1'b0;
        end else begin
            ok_meta <= 1'b1;
            ok_sync <= ok_meta;
            ok_last <= ok_sync;
        end
    end

    // band and recal, cleared by por_n only
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            high_meta  <= 1'b0;
            high_sync  <= 1'b0;
            recal_meta <= 1'b0;
            recal_sync <= 1'b0;
            recal_last <= 1'b0;
        end else begin
            high_meta  <= vdd_high;
            high_sync  <= high_meta;
            recal_meta <= recal;
            recal_sync <= recal_meta;
            recal_last <= recal_sync;
        end
    end

    // band count
    // A change must be seen at four edges in a row, so a droop that crosses vdd_high's edge
    // for less than that starts no pass.
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            band_count <= '0;
        end else if (band_counting && (high_sync != band)) begin
            band_count <= band_count + 2'd1;
        end else begin
            band_count <= '0;
        end
    end

    // search and pass
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            state        <= IDLE;
            settle_count <= '0;
            trial        <= MIDSCALE;
            code         <= MIDSCALE;
            failed       <= 1'b0;
            start_code   <= MIDSCALE;
            band         <= 1'b0;
            tracking     <= 1'b0;
        end else if (restart) begin
            state        <= IDLE;
            settle_count <= '0;
            trial        <= MIDSCALE;
            code         <= MIDSCALE;
            failed       <= 1'b0;
            tracking     <= 1'b0;
        end else begin
            // starting code, followed everywhere outside a pass
            if (!tracking && state != WAIT_OK) begin
                start_code <= code;
            end

            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    settle_count <= 2'd1;
                    band         <= high_sync;
                end

                SETTLE: begin
                    if (settle_count == 2'(SETTLE_CYCLES - 1)) begin
                        state <= SEARCH;
                    end
                    settle_count <= settle_count + 2'd1;
                end

                SEARCH: begin
                    if (trial[0]) begin
                        state  <= DONE;
                        code   <= at_end ? MIDSCALE : decided;
                        failed <= enabled && at_end;
                    end else begin
                        code  <= next_trial;
                        trial <= trial >> 1;
                    end
                end

                DONE: begin
                    if (calibrated && !ok_both) begin
                        state <= WAIT_OK;
                    end else if (pass_start) begin
                        state        <= PASS_SETTLE;
                        settle_count <= 2'd1;
                        band         <= high_sync;
                        tracking     <= 1'b1;
                    end
                end

                // frozen pass, or a held code without vdd_ok
                WAIT_OK: begin
                    code <= start_code;
                    if (ok_both) begin
                        state        <= PASS_SETTLE;
                        settle_count <= 2'd1;
                        band         <= high_sync;
                        tracking     <= 1'b1;
                    end
                end

                PASS_SETTLE, PASS_FIRST, PASS_DOWN, PASS_UP: begin
                    if (!ok_both) begin
                        state    <= WAIT_OK;
                        code     <= start_code;
                        tracking <= 1'b0;
                    end else if (band_moved) begin
                        state        <= PASS_SETTLE;
                        settle_count <= 2'd1;
                        band         <= high_sync;
                    end else if (pass_failed) begin
                        state    <= DONE;
                        code     <= MIDSCALE;
                        failed   <= 1'b1;
                        tracking <= 1'b0;
                    end else begin
                        if (step_taken) begin
                            code <= stepped;
                        end

                        case (state)
                            PASS_SETTLE: begin
                                if (settle_count == 2'(SETTLE_CYCLES - 1)) begin
                                    state <= PASS_FIRST;
                                end
                                settle_count <= settle_count + 2'd1;
                            end
                            PASS_FIRST: begin
                                if (cmp) begin
                                    state <= PASS_DOWN;
                                end else begin
                                    state <= PASS_UP;
                                end
                            end
                            PASS_DOWN: begin
                                if (!cmp) begin
                                    state    <= DONE;
                                    tracking <= 1'b0;
                                end
                            end
                            default: begin
                                if (cmp) begin
                                    state    <= DONE;
                                    tracking <= 1'b0;
                                end
                            end
                        endcase
                    end
                end

                // unused encodings
                default: begin
                    state    <= IDLE;
                    trial    <= MIDSCALE;
                    code     <= MIDSCALE;
                    tracking <= 1'b0;
                end
            endcase
        end
    end

    // ready's flag
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            calibrated <= 1'b0;
        end else if (restart) begin
            calibrated <= 1'b0;
        end else if (last_bit) begin
            calibrated <= enabled && !at_end;
        end else if (pass_failed) begin
            calibrated <= 1'b0;
        end
    end

endmodule
