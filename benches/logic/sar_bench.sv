// SAR controller calibrating the real-number model through a comparator and the calibration pin

`timescale 1ns / 1ps

`include "hostile_states.svh"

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
    localparam real LOWEST_SUPPLY = 1.62;

    // disturbances, counted in falling edges from the first that samples run and vdd_ok high
    localparam int STOP_EDGE = 10;
    localparam real STOP_NS = 50000.0;
    localparam int SEARCH_DIP_EDGE = 10;
    localparam int HELD_DIP_EDGE = 20;
    localparam int LAST_DIP_EDGE = 13;
    localparam real LAST_DIP_NS = 3000.0;
    localparam real COLLAPSE_NS = 25000.0;
    localparam real SHORT_COLLAPSE_NS = 4000.0;
    localparam real LONG_COLLAPSE_NS = 40000.0;
    localparam real DIP_NS = 40000.0;
    localparam real DIP_EDGE_NS = 1000.0;
    localparam int READY_EDGE = 14;
    localparam real LATE_CLOCK_NS = 50000.0;
    localparam real SOFT_START_V = 1.65;
    localparam real SOFT_START_NS = 10.0e6;
    localparam real SOFT_START_END_NS = 10.5e6;
    localparam real VREF_TAU_NS = 1.0e6;
    localparam real LATE_VREF_END_NS = 2.5e6;
    localparam real VREF_HELD_NS = 1.0e6;

    // tracking passes, timed from the first ready
    // ready rises on a falling edge, so the disturbances start 2 us after one and no input
    // moves on a clock edge.
    localparam real PASS_END_NS = 1.6e6;
    localparam real AFTER_READY_NS = 52000.0;
    localparam real RECAL_NS = 20000.0;
    localparam real PASS_WINDOW_NS = 400000.0;
    localparam real BAND_RAMP_NS = 100000.0;
    localparam real BAND_EDGE = 1.7;
    localparam real QUICK_RAMP_NS = 5000.0;
    localparam real QUICK_HOLD_NS = 45000.0;
    localparam real SHORT_BAND_NS = 20000.0;
    localparam real DROOP_SUPPLY = 1.8;
    localparam real DROOP_V = 0.05;
    localparam real WALK_VREF = 0.45;
    localparam int  WALK_STEPS = 5;
    localparam int  RECAL_SEARCH_EDGE = 8;
    localparam real RECAL_IN_PASS_NS = 2000.0;

    // case
    string case_name = "plain";
    string start = "unknown";
    int    phase = 0;
    int    target = 64;
    real   offset_mv = 0.0;
    real   r_ohm = 50000.0;
    real   latch_us = 0.0013;
    real   dip_v = 1.45;
    string hot_params = "";
    logic  pin_open;
    real   offset;
    real   supply;
    real   clock_delay_ns = 0.0;
    logic  configured = 1'b0;

    // design
    // The model's loop never collapses while it has a supply, so a collapse is put onto run here.
    real        vdd = 0.0;
    real        vref = VREF;
    logic       clk = 1'b1;
    logic       cmp = 1'b0;
    logic       run;
    logic       collapse = 1'b0;
    logic       loop_run;
    logic       por_n;
    logic       vdd_ok;
    logic       vdd_high;
    logic       recal = 1'b0;
    logic [6:0] code;
    logic       cal_en;
    logic       ready;
    real        iout;

    bias_model #(.PARAMS(`MODEL_PARAMS)) model (.vdd(vdd), .vref(vref), .code(code), .cal_en(cal_en), .iout(iout),
                                                 .run(run), .por_n(por_n), .vdd_ok(vdd_ok), .vdd_high(vdd_high));

    assign loop_run = run && !collapse;

    sar_ctrl sar (.clk(clk), .cmp(cmp), .run(loop_run), .por_n(por_n), .vdd_ok(vdd_ok), .vdd_high(vdd_high),
                  .recal(recal), .code(code), .cal_en(cal_en), .ready(ready));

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
    // while cal_en is low the latch is held in reset with cmp low. Under ok_fall we take the
    // comparator as starved. It then reads high and loses the decision that it holds, so every
    // starved decision is a wrong one.
    logic cmp_starved = 1'b0;
    real  decided_vdd;
    real  decided_vref;

    always @(posedge clk) begin
        if (cal_en === 1'b1) begin
            cmp_starved = vdd < model.ok_fall;
            decided_vdd = vdd;
            decided_vref = vref;
            cmp <= #(latch_us * 1000.0) (cmp_starved || pin_voltage() > vref + offset);
        end
    end

    always @(vdd) begin
        if (vdd < model.ok_fall && cal_en === 1'b1) begin
            cmp_starved = 1'b1;
            cmp = 1'b1;
        end
    end

    always @(negedge cal_en) cmp = 1'b0;

    // clock, with an optional late start and stop
    int run_edges = 0;

    initial begin
        wait (configured);
        #(clock_delay_ns);
        forever begin
            #(HALF_PERIOD_NS);
            if (run_edges > 0 || (loop_run === 1'b1 && vdd_ok === 1'b1)) run_edges++;
            clk = 1'b0;
            if (case_name == "clock_stop_low" && run_edges == STOP_EDGE) #(STOP_NS);
            #(HALF_PERIOD_NS);
            clk = 1'b1;
            if (case_name == "clock_stop_high" && run_edges == STOP_EDGE) #(STOP_NS);
        end
    end

    // answer from the model alone, at a supply and a comparator threshold
    function automatic int model_code(input real at_supply, input real threshold);
        int best = 0;
        real level;
        for (int trial = 0; trial < 128; trial++) begin
            level = pin_open ? at_supply : model.current(trial[6:0], 1'b1, at_supply) * r_ohm;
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

    task automatic check_range(input string what, input integer low, input integer high, input integer actual);
        if (!$isunknown(actual) && actual >= low && actual <= high) begin
            $display("check %s pass expected %0d..%0d got %0d", what, low, high, actual);
        end else begin
            $display("check %s fail expected %0d..%0d got %0d", what, low, high, actual);
            failures++;
        end
    endtask

    // watchers
    int   ready_edge = -1;
    int   ready_rises = 0;
    logic ready_seen = 1'b0;
    logic ready_fell = 1'b0;
    logic code_moved = 1'b0;
    logic held = 1'b0;
    int   ready_starved = 0;

    always @(posedge ready) begin
        if (!ready_seen) ready_edge = run_edges;
        ready_seen = 1'b1;
        ready_rises++;
        $display("ready rose at %.1f us, code %0d", $realtime / 1000.0, code);
    end

    always @(negedge ready) if (held) ready_fell = 1'b1;
    always @(code) if (held) code_moved = 1'b1;
    // ready follows vdd_ok through one gate, so the two are compared 1 ns after either moves
    always @(ready or vdd_ok) #1 if (ready === 1'b1 && vdd_ok !== 1'b1) ready_starved++;

    // passes after the first ready
    // A pass keeps ready up, so from the first ready on ready must follow vdd_ok alone.
    int         passes = 0;
    logic [6:0] pass_start_code;
    logic       code_moved_low = 1'b0;
    logic       cal_en_rose_low = 1'b0;
    int         ready_lost = 0;
    real        pass_start_ns = 0.0;
    int         pass_periods = 0;

    always @(posedge cal_en) begin
        if (ready_seen) begin
            passes++;
            pass_start_code = code;
            pass_start_ns = $realtime;
            $display("pass %0d started at %.1f us, code %0d", passes, $realtime / 1000.0, code);
        end
    end

    always @(negedge cal_en)
        if (ready_seen) pass_periods = $rtoi(($realtime - pass_start_ns) / (2.0 * HALF_PERIOD_NS) + 0.5);

    always @(code) if (held && vdd_ok !== 1'b1) code_moved_low = 1'b1;
    always @(posedge cal_en) if (held && vdd_ok !== 1'b1) cal_en_rose_low = 1'b1;
    always @(ready or vdd_ok) #1 if (ready_seen && vdd_ok === 1'b1 && ready !== 1'b1) ready_lost++;

    // decisions on a starved comparator
    // A decision read at a falling edge of the search counts against the search if the
    // controller keeps going after that edge, and the search is clean again once it restarts.
    // ready must never rise on a search that has one.
    logic tainted = 1'b0;
    int   starved_kept = 0;
    real  first_vdd = 0.0;
    real  last_vdd = 0.0;
    real  first_vref = 0.0;
    real  last_vref = 0.0;

    always @(negedge clk) begin
        logic read_starved;
        read_starved = sar.state == sar.SEARCH && cmp_starved;
        if (sar.state == sar.SEARCH && sar.trial == 7'b1000000) begin
            first_vdd = decided_vdd;
            first_vref = decided_vref;
        end
        if (sar.state == sar.SEARCH && sar.trial == 7'b0000001) begin
            last_vdd = decided_vdd;
            last_vref = decided_vref;
        end
        #1;
        if (sar.state == sar.IDLE) tainted = 1'b0;
        else if (read_starved) tainted = 1'b1;
    end

    // after the falling edge's own update of tainted
    always @(posedge ready) #2 if (tainted) starved_kept++;

    // search start, for the late reference
    real search_start_vref = -1.0;
    real search_start_ns = -1.0;

    always @(sar.state) begin
        if (sar.state == sar.SETTLE && search_start_ns < 0.0) begin
            search_start_ns = $realtime;
            search_start_vref = vref;
        end
    end

    // supply and reference
    task automatic supply_ramp(input real level, input real length_ns, input int steps);
        real from;
        from = vdd;
        for (int step = 1; step <= steps; step++) begin
            vdd = from + (level - from) * step / steps;
            #(length_ns / steps);
        end
    endtask

    // The model's loop keeps conducting through a dip, even to 1 V where the transistor loop
    // may not, so run stays high and only vdd_ok and the comparator see the dip.
    task automatic supply_dip(input real level, input real length_ns);
        supply_ramp(level, DIP_EDGE_NS, 10);
        #(length_ns - DIP_EDGE_NS);
        supply_ramp(supply, DIP_EDGE_NS, 10);
    endtask

    task automatic loop_collapse(input real length_ns);
        collapse = 1'b1;
        #(length_ns);
        collapse = 1'b0;
    endtask

    task automatic wait_until(input real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    task automatic wait_edge(input int count);
        while (run_edges < count) @(negedge clk);
    endtask

    task automatic recal_pulse();
        recal = 1'b1;
        #(RECAL_NS);
        recal = 1'b0;
    endtask

    task automatic after_ready(input real delay_ns);
        wait (ready_seen);
        #(delay_ns);
    endtask

    // supply across vdd_high's edge from the corner's own
    function automatic real other_band(input real from);
        return from < BAND_EDGE ? 1.98 : 1.62;
    endfunction

    // power-up state, put in at time zero while the model's outputs are still unknown
    task automatic power_up_state();
        int seed;
        seed = 2000 + phase;
        if (start == "calibrated") `SAR_CALIBRATED_STATE(seed)
        else if (start == "half") `SAR_HALF_DONE_STATE(seed)
        else if (start == "pass") `SAR_PASS_STATE(seed)
    endtask

    int   expected_code;
    int   expected_low;
    int   expected_high;
    logic search_fails;
    real  end_ns = END_NS;

    initial begin
        void'($value$plusargs("case=%s", case_name));
        void'($value$plusargs("start=%s", start));
        void'($value$plusargs("phase=%d", phase));
        void'($value$plusargs("target=%d", target));
        void'($value$plusargs("offset_mv=%f", offset_mv));
        void'($value$plusargs("r_ohm=%f", r_ohm));
        void'($value$plusargs("latch_us=%f", latch_us));
        void'($value$plusargs("dip_v=%f", dip_v));
        void'($value$plusargs("hot_params=%s", hot_params));
        offset = offset_mv * 1e-3;
        if (case_name == "hostile") power_up_state();
        if (case_name == "hostile") clock_delay_ns = phase * 2.0 * HALF_PERIOD_NS / 10.0;
        if (case_name == "late_clock") clock_delay_ns = LATE_CLOCK_NS;
        if (case_name == "late_vref") vref = 0.0;
        configured = 1'b1;
        #1;

        supply = model.vdd_nominal;
        if (case_name == "sweep") supply = LOWEST_SUPPLY;
        if (case_name == "soft_start") supply = SOFT_START_V;
        if (case_name == "droop") supply = DROOP_SUPPLY;
        if (case_name == "temperature" || case_name == "band_steps" || case_name == "pass_dip"
            || case_name == "quick_bands" || case_name == "recal_ignored" || case_name == "droop"
            || case_name == "recal_walk" || case_name == "short_band")
            end_ns = PASS_END_NS;

        // a resistor that puts the threshold halfway between the target and the code above
        if (case_name == "sweep")
            r_ohm = 2.0 * (VREF + offset) / (model.current(7'(target), 1'b1, supply)
                                             + model.current(7'(target + 1), 1'b1, supply));
        pin_open = (r_ohm <= 0.0);

        expected_code = model_code(supply, VREF + offset);
        search_fails = (expected_code == 0 || expected_code == 127);
        $display("case %s: model code %0d at %.3f V, offset %.2f mV, resistor %.1f ohm, latch %.4f us",
                 case_name, expected_code, supply, offset_mv, r_ohm, latch_us);
        if (search_fails) expected_code = 64;
        expected_low = expected_code;
        expected_high = expected_code;
        if (case_name == "sweep") begin
            expected_low = expected_code - 1;
            expected_high = expected_code + 1;
        end

        if (case_name == "late_vref") begin
            end_ns = LATE_VREF_END_NS;
            fork
                while ($realtime < end_ns) begin
                    vref = VREF * (1.0 - $exp(-$realtime / VREF_TAU_NS));
                    #1000;
                end
            join_none
        end

        if (case_name == "soft_start") begin
            end_ns = SOFT_START_END_NS;
            supply_ramp(supply, SOFT_START_NS, 10000);
        end else begin
            supply_ramp(supply, RAMP_NS, 100);
        end

        if (case_name == "search_collapse") begin
            wait_edge(SEARCH_DIP_EDGE);
            #2000;
            fork
                loop_collapse(COLLAPSE_NS);
                begin
                    #(2.0 * HALF_PERIOD_NS - 1000.0);
                    check("restart_code", 64, code);
                    check("restart_ready", 0, ready);
                end
            join
        end else if (case_name == "short_collapse" || case_name == "long_collapse") begin
            wait_edge(HELD_DIP_EDGE - 1);
            #(2.0 * HALF_PERIOD_NS - 2000.0);
            check("ready_before_collapse", !search_fails, ready);
            check("code_before_collapse", expected_code, code);
            held = 1'b1;
            loop_collapse(case_name == "short_collapse" ? SHORT_COLLAPSE_NS : LONG_COLLAPSE_NS);
            if (case_name == "long_collapse") begin
                check("ready_fell", 1, ready_fell);
                held = 1'b0;
            end
        end else if (case_name == "search_dip") begin
            wait_edge(SEARCH_DIP_EDGE);
            #2000;
            fork
                supply_dip(dip_v, DIP_NS);
                begin
                    #(2.0 * HALF_PERIOD_NS - 1000.0);
                    check("restart_code", 64, code);
                    check("restart_ready", 0, ready);
                end
            join
        end else if (case_name == "last_dip") begin
            // over the rising edge on which the latch makes the last decision
            wait_edge(LAST_DIP_EDGE);
            #3000;
            supply_dip(dip_v, LAST_DIP_NS);
        end else if (case_name == "held_dip") begin
            wait_edge(HELD_DIP_EDGE - 1);
            #(2.0 * HALF_PERIOD_NS - 2000.0);
            check("ready_before_dip", 1, ready);
            check("code_before_dip", expected_code, code);
            held = 1'b1;
            supply_dip(dip_v, DIP_NS);
            check("ready_fell", 1, ready_fell);
        end else if (case_name == "late_vref") begin
            wait_until(VREF_HELD_NS);
            check("idle_with_low_vref", 0, vdd_ok);
            check("code_with_low_vref", 64, code);
            check("cal_en_with_low_vref", 1, cal_en);
        end else if (case_name == "temperature") begin
            // calibrated at 0 C, then the loop at 85 C
            after_ready(AFTER_READY_NS);
            check("code_cold", expected_code, code);
            model.load_params(hot_params);
            expected_code = model_code(supply, VREF + offset);
            expected_low = expected_code - 1;
            expected_high = expected_code + 1;
            $display("model code %0d with %s", expected_code, hot_params);
            recal_pulse();
        end else if (case_name == "band_steps") begin
            after_ready(AFTER_READY_NS);
            supply_ramp(other_band(supply), BAND_RAMP_NS, 100);
            #(PASS_WINDOW_NS);
            check("code_across_the_edge", model_code(other_band(supply), VREF + offset), code);
            check("passes_across_the_edge", 1, passes);
            supply_ramp(supply, BAND_RAMP_NS, 100);
        end else if (case_name == "pass_dip") begin
            // The dip starts 2 us after the first step of a pass that a step across vdd_high's
            // edge started, so the code it must go back to differs from the present one.
            after_ready(AFTER_READY_NS);
            supply = other_band(supply);
            expected_code = model_code(supply, VREF + offset);
            expected_low = expected_code;
            expected_high = expected_code;
            supply_ramp(supply, BAND_RAMP_NS, 100);
            wait (passes == 1);
            @(code);
            #(2.0 * DIP_EDGE_NS);
            held = 1'b1;
            fork
                supply_dip(dip_v, DIP_NS);
                begin
                    #(2.0 * HALF_PERIOD_NS + 2.0 * DIP_EDGE_NS);
                    check("code_restored", pass_start_code, code);
                    check("cal_en_in_dip", 0, cal_en);
                    #(DIP_NS - 2.0 * HALF_PERIOD_NS - 4.0 * DIP_EDGE_NS);
                    check("code_restored_at_dip_end", pass_start_code, code);
                    check("vdd_ok_at_dip_end", 0, vdd_ok);
                end
            join
        end else if (case_name == "quick_bands") begin
            // The supply leaves the band 1 us after a falling edge and is back 51 to 56 us
            // later, so the first change completes at the sixth edge and the second at the
            // eleventh, on the second decision of the pass that the first one started.
            after_ready(AFTER_READY_NS);
            @(negedge clk);
            #(DIP_EDGE_NS);
            supply_ramp(other_band(supply), QUICK_RAMP_NS, 50);
            #(QUICK_HOLD_NS);
            supply_ramp(supply, QUICK_RAMP_NS, 50);
        end else if (case_name == "recal_ignored") begin
            wait_edge(RECAL_SEARCH_EDGE);
            #2000;
            recal_pulse();
            after_ready(AFTER_READY_NS);
            recal_pulse();
            wait (passes == 1);
            #(RECAL_IN_PASS_NS);
            recal_pulse();
        end else if (case_name == "droop") begin
            after_ready(AFTER_READY_NS);
            held = 1'b1;
            supply_dip(supply - DROOP_V, DIP_NS);
        end else if (case_name == "short_band") begin
            after_ready(AFTER_READY_NS);
            held = 1'b1;
            supply_dip(other_band(supply), SHORT_BAND_NS);
        end else if (case_name == "recal_walk") begin
            // vref 10% low stands for a target of 9 uA. recal stays high through each walk,
            // since only its rising edge may start a pass.
            after_ready(AFTER_READY_NS);
            vref = WALK_VREF;
            #(RECAL_NS);
            recal = 1'b1;
            #(PASS_WINDOW_NS);
            check("code_at_9ua", model_code(supply, WALK_VREF + offset), code);
            check_range("steps_walked", WALK_STEPS, 127, pass_start_code - code);
            recal = 1'b0;
            vref = VREF;
            #(RECAL_NS);
            recal = 1'b1;
        end

        wait_until(end_ns);

        // answers that follow the supply or reference present at the decisions
        if (case_name == "soft_start") begin
            expected_low = model_code(first_vdd, VREF + offset);
            expected_high = model_code(last_vdd, VREF + offset);
            $display("search decided from %.4f V to %.4f V", first_vdd, last_vdd);
        end else if (case_name == "late_vref") begin
            expected_low = model_code(supply, first_vref + offset);
            expected_high = model_code(supply, last_vref + offset);
            $display("search started at %.1f us with vref %.4f V, decided from vref %.4f V to %.4f V",
                     search_start_ns / 1000.0, search_start_vref, first_vref, last_vref);
        end
        if (expected_low > expected_high) begin
            int swap;
            swap = expected_low;
            expected_low = expected_high;
            expected_high = swap;
        end

        check_range("code", expected_low, expected_high, code);
        check("ready", !search_fails, ready);
        check("cal_en", 0, cal_en);
        check("ready_while_vdd_ok_low", 0, ready_starved);
        check("starved_decision_kept", 0, starved_kept);
        if (search_fails) check("ready_never_high", 0, ready_seen);
        else if (case_name == "plain" || case_name == "clock_stop_low" || case_name == "clock_stop_high"
            || case_name == "late_clock" || case_name == "hostile" || case_name == "recal_ignored")
            check("ready_edge", READY_EDGE, ready_edge);
        if (case_name == "hostile" || case_name == "last_dip") check("ready_rises", 1, ready_rises);
        if (case_name == "last_dip") check("ready_after_a_new_search", 1, ready_edge > READY_EDGE);
        if (case_name == "short_collapse") begin
            check("ready_held", 0, ready_fell);
            check("code_held", 0, code_moved);
        end
        if (case_name == "held_dip") begin
            check("code_held_while_vdd_ok_low", 0, code_moved_low);
            check("cal_en_low_while_vdd_ok_low", 0, cal_en_rose_low);
            check("passes", 1, passes);
            check("ready_with_vdd_ok", 0, ready_lost);
        end

        // passes
        if (case_name == "temperature" || case_name == "quick_bands" || case_name == "recal_ignored")
            check("passes", 1, passes);
        if (case_name == "band_steps" || case_name == "pass_dip" || case_name == "recal_walk")
            check("passes", 2, passes);
        if (case_name == "temperature" || case_name == "band_steps" || case_name == "pass_dip"
            || case_name == "quick_bands" || case_name == "recal_ignored" || case_name == "droop"
            || case_name == "recal_walk" || case_name == "short_band")
            check("ready_with_vdd_ok", 0, ready_lost);
        if (case_name == "pass_dip") check("cal_en_low_while_vdd_ok_low", 0, cal_en_rose_low);
        // four settling periods and one on the step up, as if recal had not risen again
        if (case_name == "recal_ignored") check("pass_periods", 5, pass_periods);
        if (case_name == "droop" || case_name == "short_band") begin
            check("passes", 0, passes);
            check("code_held", 0, code_moved);
        end
        if (case_name == "soft_start")
            check_range("code_near_final_supply", model_code(SOFT_START_V, VREF + offset) - 1,
                        model_code(SOFT_START_V, VREF + offset) + 1, code);
        if (case_name == "late_vref")
            check("search_after_vref_low", 1, search_start_vref >= model.vref_low);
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
