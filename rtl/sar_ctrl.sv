// SAR controller for the bias trim. por_n clears every flop, and a search starts once run and
// vdd_ok have both been high for two falling edges of clk, waits four cycles, then decides one
// code bit a cycle, MSB first, from cmp sampled on the falling edge (the latch decides on the
// rising edge). Until a result is held, a low run or vdd_ok sends the search back to mid-scale
// at the next falling edge, and afterwards a low vdd_ok only masks ready while a low run seen at
// two edges in a row starts everything over. A search that ends at code 0 or 127 has failed and
// parks the code at mid-scale with ready and cal_en low.

module sar_ctrl (
    input  logic       clk,
    input  logic       cmp,
    input  logic       run,
    input  logic       por_n,
    input  logic       vdd_ok,
    output logic [6:0] code,
    output logic       cal_en,
    output logic       ready
);

    localparam logic [6:0] MIDSCALE = 7'b1000000;
    localparam int SETTLE_CYCLES = 4;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        SEARCH,
        DONE
    } state_t;

    state_t     state;
    logic [1:0] settle_count;
    logic [6:0] trial;
    logic       calibrated;
    logic       failed;

    logic       run_meta;
    logic       run_sync;
    logic       run_last;
    logic       ok_meta;
    logic       ok_sync;
    logic       ok_last;

    logic       held;
    logic       run_clear_n;
    logic       ok_clear_n;
    logic       enabled;
    logic       run_low;
    logic       last_bit;
    logic       restart;
    logic [6:0] decided;
    logic [6:0] next_trial;
    logic       at_end;

    assign decided    = cmp ? (code & ~trial) : code;
    assign next_trial = decided | (trial >> 1);
    assign at_end     = (decided == 7'd0) || (decided == 7'd127);
    assign last_bit   = (state == SEARCH) && trial[0];

    assign held    = calibrated || failed;
    assign enabled = run_sync && run_last && ok_sync && ok_last;
    assign run_low = !run_sync && !run_last;
    assign restart = !last_bit && (run_low || (!held && !enabled));

    assign cal_en = !held;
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

    // search
    always_ff @(negedge clk or negedge por_n) begin
        if (!por_n) begin
            state        <= IDLE;
            settle_count <= '0;
            trial        <= MIDSCALE;
            code         <= MIDSCALE;
            failed       <= 1'b0;
        end else if (restart) begin
            state        <= IDLE;
            settle_count <= '0;
            trial        <= MIDSCALE;
            code         <= MIDSCALE;
            failed       <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state        <= SETTLE;
                    settle_count <= 2'd1;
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

                DONE: ;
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
        end
    end

endmodule
