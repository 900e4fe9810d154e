// SAR controller from hostile power-up states, released at ten phases of the clock

`timescale 1ns / 1ps

`include "hostile_states.svh"

module sar_reset_tb;

    localparam real HALF_PERIOD_NS = 5000.0;
    localparam real POR_NS = 10000.0;
    localparam real SHORT_POR_NS = 3000.0;
    localparam real OK_NS = 12000.0;
    localparam real HIGH_NS = 14000.0;
    localparam real RUN_NS = 20000.0;
    localparam real LATE_CLOCK_NS = 50000.0;
    localparam real LATCH_NS = 1000.0;
    localparam real END_NS = 300000.0;
    localparam int PHASES = 10;

    // Groups of ten cases, one a phase: four power-up states with the clock running from the
    // start, the same four with a clock that starts 50 us late, and the calibrated state and
    // the pass with por_n low for less than a clock period.
    localparam int UNKNOWN = 0;
    localparam int CALIBRATED = 1;
    localparam int HALF_DONE = 2;
    localparam int PASS = 3;
    localparam int STATES = 4;
    localparam int GROUPS = 10;

    int unknown_outputs = 0;
    int wrong_outputs = 0;
    int detail = 0;

    initial begin
        string path;
        if ($value$plusargs("cases=%s", path)) detail = $fopen(path, "w");
    end

    for (genvar index = 0; index < GROUPS * PHASES; index++) begin : cases
        localparam int PHASE = index % PHASES;
        localparam int GROUP = index / PHASES;
        localparam logic SHORT_POR = GROUP >= 2 * STATES;
        localparam int START = SHORT_POR ? (GROUP == 2 * STATES ? CALIBRATED : PASS) : GROUP % STATES;
        localparam real CLOCK_NS = (GROUP >= STATES && !SHORT_POR ? LATE_CLOCK_NS : 0.0)
                                   + PHASE * 2.0 * HALF_PERIOD_NS / PHASES;
        localparam real RELEASE_NS = SHORT_POR ? SHORT_POR_NS : POR_NS;

        // The inputs are unknown at time zero, while the supply is still too low for the
        // blocks that drive them, and fall 1 ns later.
        logic       clk = 1'b0;
        logic       cmp = 1'b0;
        logic       run;
        logic       por_n;
        logic       vdd_ok;
        logic       vdd_high;
        logic       recal;
        logic [6:0] code;
        logic       cal_en;
        logic       ready;
        logic [6:0] target;
        int         ready_rises = 0;

        sar_ctrl sar (
            .clk     (clk),
            .cmp     (cmp),
            .run     (run),
            .por_n   (por_n),
            .vdd_ok  (vdd_ok),
            .vdd_high(vdd_high),
            .recal   (recal),
            .code    (code),
            .cal_en  (cal_en),
            .ready   (ready)
        );

        // clock, low until it starts
        initial begin
            #(CLOCK_NS);
            forever begin
                clk = 1'b1;
                #(HALF_PERIOD_NS);
                clk = 1'b0;
                #(HALF_PERIOD_NS);
            end
        end

        // comparator: high when the trial is above the target
        always @(posedge clk) cmp <= #(LATCH_NS) (code > target);

        task automatic compare(input string what, input string name, input logic [6:0] value,
                               input logic [6:0] wanted);
            if ($isunknown(value)) begin
                unknown_outputs++;
                if (detail) $fdisplay(detail, "group %0d phase %0d %s: %s unknown", GROUP, PHASE, what, name);
            end else if (value !== wanted) begin
                wrong_outputs++;
                if (detail) $fdisplay(detail, "group %0d phase %0d %s: %s is %0d, not %0d", GROUP, PHASE, what,
                                      name, value, wanted);
            end
        endtask

        task automatic check(input string what, input logic [6:0] expected_code, input logic expected_cal_en,
                             input logic expected_ready);
            compare(what, "code", code, expected_code);
            compare(what, "cal_en", 7'(cal_en), 7'(expected_cal_en));
            compare(what, "ready", 7'(ready), 7'(expected_ready));
        endtask

        // power-up state, put in while por_n is still unknown
        initial begin
            int seed;
            seed = 1000 + index;
            target = 7'(4 + $unsigned($random(seed)) % 120);
            if (START == CALIBRATED) `SAR_CALIBRATED_STATE(seed)
            else if (START == HALF_DONE) `SAR_HALF_DONE_STATE(seed)
            else if (START == PASS) `SAR_PASS_STATE(seed)

            #1;
            por_n = 1'b0;
            vdd_ok = 1'b0;
            vdd_high = 1'b0;
            recal = 1'b0;
            run = 1'b0;
            #(RELEASE_NS - 1.0);
            por_n = 1'b1;
            #(OK_NS - RELEASE_NS);
            vdd_ok = 1'b1;
            #(HIGH_NS - OK_NS);
            vdd_high = 1'b1;
            #(RUN_NS - HIGH_NS);
            run = 1'b1;
        end

        initial begin
            #(RELEASE_NS + 500.0);
            check("after por_n", 7'd64, 1'b1, 1'b0);
            #(RUN_NS - RELEASE_NS);
            check("after run", 7'd64, 1'b1, 1'b0);
            #(END_NS - RUN_NS - 500.0);
            check("after the search", target, 1'b0, 1'b1);
            if (ready_rises != 1) begin
                wrong_outputs++;
                if (detail) $fdisplay(detail, "group %0d phase %0d: ready rose %0d times", GROUP, PHASE, ready_rises);
            end
        end

        always @(posedge ready) begin
            ready_rises++;
            if (code !== target) begin
                wrong_outputs++;
                if (detail) $fdisplay(detail, "group %0d phase %0d: ready rose on code %0d, target %0d",
                                      GROUP, PHASE, code, target);
            end
        end
    end

    initial begin
        #(END_NS + 1000.0);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_outputs = %0d", wrong_outputs);
        if (detail) $fclose(detail);
        $finish;
    end

endmodule
