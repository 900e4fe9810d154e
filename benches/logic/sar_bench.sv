// SAR controller calibrating the real-number model through a comparator and the calibration pin

`timescale 1ns / 1ps

// Icarus 13 will not pass one string parameter on to another, so the corner's file comes in
// as a macro from the command line.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/tt.txt"
`endif

module sar_bench;

    localparam real HALF_PERIOD_NS = 5000.0;
    localparam real VREF = 0.5;
    localparam real PAD_F = 10e-12;
    localparam real RAMP_NS = 10000.0;
    localparam real END_NS = 600000.0;

    // disturbances, counted in falling edges from the first that samples run high
    localparam int STOP_EDGE = 10;
    localparam real STOP_NS = 50000.0;
    localparam int SEARCH_DIP_EDGE = 10;
    localparam real SEARCH_DIP_NS = 25000.0;
    localparam int HELD_DIP_EDGE = 20;
    localparam real SHORT_DIP_NS = 4000.0;
    localparam real LONG_DIP_NS = 40000.0;
    localparam int READY_EDGE = 14;
    localparam int CUT_CODE = 118;
    localparam real CUT_DIP_NS = 4000.0;
    localparam real GIVE_UP_NS = 300000.0;
    localparam real SLOW_RAMP_NS = 20.0e6;
    localparam real SLOW_END_NS = 30.0e6;

    // case
    string case_name = "plain";
    real   offset_mv = 0.0;
    real   r_ohm = 50000.0;
    real   latch_us = 0.0013;
    logic  pin_open;
    real   threshold;

    // design
    real        vdd = 0.0;
    logic       clk = 1'b1;
    logic       cmp = 1'b0;
    logic       run;
    logic [6:0] code;
    logic       cal_en;
    logic       ready;
    real        iout;

    bias_model #(.PARAMS(`MODEL_PARAMS)) model (.vdd(vdd), .code(code), .cal_en(cal_en), .iout(iout), .run(run));

    sar_ctrl sar (.clk(clk), .cmp(cmp), .run(run), .code(code), .cal_en(cal_en), .ready(ready));

    // calibration pin
    // The pad's 10 pF is kept as a closed-form node that restarts from its present voltage
    // whenever ical or the supply moves. With the pin open, ical charges the pad up to the rail.
    real pin_start = 0.0;
    real pin_since = 0.0;
    real pin_current = 0.0;

    function automatic real pin_voltage();
        real elapsed;
        real charged;
        elapsed = ($realtime - pin_since) * 1e-9;
        if (pin_open) begin
            charged = pin_start + pin_current * elapsed / PAD_F;
            return charged < vdd ? charged : vdd;
        end
        return pin_current * r_ohm + (pin_start - pin_current * r_ohm) * $exp(-elapsed / (r_ohm * PAD_F));
    endfunction

    always @(iout or cal_en or vdd) begin
        pin_start = pin_voltage();
        pin_since = $realtime;
        pin_current = cal_en === 1'b1 ? iout : 0.0;
    end

    // comparator
    // The latch decides on the rising edge and its SR latch holds until the next decision;
    // while cal_en is low the latch is held in reset with cmp low.
    always @(posedge clk) begin
        if (cal_en === 1'b1) cmp <= #(latch_us * 1000.0) (pin_voltage() > threshold);
    end

    always @(negedge cal_en) cmp = 1'b0;

    // clock, with an optional stop
    int  run_edges = 0;
    real last_fall = 0.0;

    initial begin
        forever begin
            #(HALF_PERIOD_NS);
            if (run_edges > 0 || run === 1'b1) run_edges++;
            clk = 1'b0;
            last_fall = $realtime;
            if (case_name == "clock_stop_low" && run_edges == STOP_EDGE) #(STOP_NS);
            #(HALF_PERIOD_NS);
            clk = 1'b1;
            if (case_name == "clock_stop_high" && run_edges == STOP_EDGE) #(STOP_NS);
        end
    end

    // answer from the model alone
    function automatic int model_code();
        int best = 0;
        real level;
        for (int trial = 0; trial < 128; trial++) begin
            level = pin_open ? model.vdd_nominal : model.current(trial[6:0], 1'b1, model.vdd_nominal) * r_ohm;
            if (level < threshold) best = trial;
        end
        return best;
    endfunction

    // checks
    int failures = 0;

    // integer, not int, so that an unknown output fails instead of reading as 0
    task automatic check(input string what, input integer expected, input integer actual);
        if (expected === actual) begin
            $display("check %s pass expected %0d got %0d", what, expected, actual);
        end else begin
            $display("check %s fail expected %0d got %0d", what, expected, actual);
            failures++;
        end
    endtask

    // watchers
    int   ready_edge = -1;
    logic ready_seen = 1'b0;
    logic ready_fell = 1'b0;
    logic code_moved = 1'b0;
    logic held = 1'b0;

    always @(posedge ready) begin
        if (!ready_seen) ready_edge = run_edges;
        ready_seen = 1'b1;
        $display("ready rose at %.1f us, code %0d", $realtime / 1000.0, code);
    end

    always @(negedge ready) if (held) ready_fell = 1'b1;
    always @(code) if (held) code_moved = 1'b1;

    // supply
    task automatic supply_ramp(input real length_ns, input int steps);
        for (int step = 1; step <= steps; step++) begin
            vdd = model.vdd_nominal * step / steps;
            #(length_ns / steps);
        end
    endtask

    // below the supply check's lowest falling threshold, that of code 0
    task automatic supply_dip(input real length_ns);
        vdd = model.check_level(7'd0, 1'b0, 1'b0) - 0.1;
        #(length_ns);
        vdd = model.vdd_nominal;
    endtask

    // highest trial of a search for the model's code, and whether the supply check holds there
    function automatic logic check_holds_through_search(input int target);
        int trial_code = 0;
        int highest = 0;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            if ((trial_code | (1 << bit_index)) > highest) highest = trial_code | (1 << bit_index);
            if ((trial_code | (1 << bit_index)) <= target) trial_code |= 1 << bit_index;
        end
        return model.vdd_nominal > model.check_level(7'(highest), 1'b1, 1'b0);
    endfunction

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic wait_edge(input int count);
        while (run_edges < count) @(negedge clk);
    endtask

    int   expected_code;
    logic search_fails;
    real  end_ns = END_NS;
    logic search_ends;

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("r_ohm=%f", r_ohm));
        void'($value$plusargs("latch_us=%f", latch_us));
        threshold = VREF + offset_mv * 1e-3;
        #1;

        // a resistor that puts the answer high enough for the search to pass trial 112
        if (case_name == "cut_twice" || case_name == "slow_ramp")
            r_ohm = 2.0 * threshold / (model.current(7'(CUT_CODE), 1'b1, model.vdd_nominal)
                                       + model.current(7'(CUT_CODE + 1), 1'b1, model.vdd_nominal));
        pin_open = (r_ohm <= 0.0);

        expected_code = model_code();
        search_fails = (expected_code == 0 || expected_code == 127);
        $display("case %s: model code %0d, offset %.2f mV, resistor %.1f ohm, latch %.4f us",
                 case_name, expected_code, offset_mv, r_ohm, latch_us);
        if (search_fails) expected_code = 64;

        // Where the supply check trips at the highest trial of the search even at the full
        // supply, no search can finish, and only ready is checked. On a slow ramp the check
        // cuts the high trials off until the supply clears them, and two cuts at 112 or more
        // end the search until the controller retries.
        search_ends = search_fails || check_holds_through_search(expected_code);
        if (!search_ends)
            $display("check trips at the highest trial even at %.3f V", model.vdd_nominal);
        if (case_name == "slow_ramp") begin
            end_ns = SLOW_END_NS;
            supply_ramp(SLOW_RAMP_NS, 20000);
        end else begin
            supply_ramp(RAMP_NS, 100);
        end

        if (case_name == "search_dip") begin
            wait_edge(SEARCH_DIP_EDGE);
            #2000;
            fork
                supply_dip(SEARCH_DIP_NS);
                begin
                    #1000;
                    check("restart_code", 64, code);
                    check("restart_ready", 0, ready);
                end
            join
        end else if (case_name == "short_dip" || case_name == "long_dip") begin
            wait_edge(HELD_DIP_EDGE - 1);
            #(HALF_PERIOD_NS * 2.0 - 2000.0);
            check("ready_before_dip", !search_fails, ready);
            check("code_before_dip", expected_code, code);
            held = 1'b1;
            supply_dip(case_name == "short_dip" ? SHORT_DIP_NS : LONG_DIP_NS);
            if (case_name == "long_dip") begin
                check("ready_fell", 1, ready_fell);
                held = 1'b0;
            end
        end else if (case_name == "cut_twice") begin
            // The supply check drops run briefly when the trial reaches 112 with the pin shorted
            // at 1.62 V. We cut two searches that way, each dip seen by one falling edge, which
            // must not clear the count.
            // Where the model's own check already cuts trial 112 at the full supply, those
            // cuts stand in for the bench's.
            if (search_ends) begin
                repeat (2) begin
                    while ((code >= 7'd112) !== 1'b1 && $realtime < GIVE_UP_NS) #1000;
                    wait_until(last_fall + 2.0 * HALF_PERIOD_NS - CUT_DIP_NS / 2.0);
                    supply_dip(CUT_DIP_NS);
                end
            end
            wait_until(GIVE_UP_NS);
            check("gave_up_code", 64, code);
            check("gave_up_ready", 0, ready);
            check("gave_up_cal_en", 0, cal_en);
            check("gave_up_ready_never_high", 0, ready_seen);
            supply_dip(LONG_DIP_NS);
        end

        wait_until(end_ns);

        if (!search_ends) begin
            check("ready_never_high", 0, ready_seen);
            $display("failures = %0d", failures);
            $finish;
        end
        check("code", expected_code, code);
        check("ready", !search_fails, ready);
        check("cal_en", 0, cal_en);
        if (search_fails) check("ready_never_high", 0, ready_seen);
        else if (case_name == "plain" || case_name == "clock_stop_low" || case_name == "clock_stop_high")
            check("ready_edge", READY_EDGE, ready_edge);
        // After a dip, run comes back only where the supply clears the check's rising
        // threshold at the held code; otherwise the short dip restarts the search like a long one.
        if (case_name == "short_dip" && model.vdd_nominal > model.check_level(7'(expected_code), 1'b0, 1'b1)) begin
            check("ready_held", 0, ready_fell);
            check("code_held", 0, code_moved);
        end else if (case_name == "short_dip") begin
            check("ready_fell", 1, ready_fell);
        end
        $display("failures = %0d", failures);
        $finish;
    end

    // a case stuck in a wait still ends, as a failure
    initial begin
        #2;
        #(2.0 * end_ns);
        check("finished", 1, 0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
