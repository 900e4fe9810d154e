// Calibration yield of the model with comparator offset and copy mismatch

`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/tt.txt"
`endif

module model_yield;

    localparam real VREF = 0.5;
    localparam real TARGET = 10e-6;
    localparam int OUTPUTS = 8;

    // draws
    int  draws = 10000;
    int  seed = 1;
    real offset_sigma_mv = 0.918;
    real copy_sigma_pct = 0.48;
    real r_ohm = 50000.0;

    real        vdd = 0.0;
    logic [6:0] code = '0;
    logic       cal_en = 1'b0;
    real        iout;
    logic       run;

    bias_model #(.PARAMS(`MODEL_PARAMS)) model (.vdd(vdd), .vref(0.5), .code(code), .cal_en(cal_en), .iout(iout),
                                                 .run(run), .por_n(), .vdd_ok(), .vdd_high());

    // $dist_normal returns integers, so we draw in millionths of a sigma
    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // the SAR's search, MSB first, on the model's calibration copy
    function automatic int search(input real threshold, input real ical_gain);
        logic [6:0] trial;
        logic [6:0] found = '0;
        for (int bit_index = 6; bit_index >= 0; bit_index--) begin
            trial = found | (7'd1 << bit_index);
            if (ical_gain * model.current(trial, 1'b1, model.vdd_nominal) * r_ohm <= threshold) found = trial;
        end
        return found;
    endfunction

    // tallies
    real offset;
    real ical_gain;
    real error;
    real draw_worst;
    real worst = 0.0;
    int  calibrated;
    int  within_4 = 0;
    int  within_2 = 0;
    int  failed = 0;
    int  lowest = 127;
    int  highest = 0;
    int  worst_draw = -1;
    int  worst_code = -1;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        void'($value$plusargs("draws=%d", draws));
        void'($value$plusargs("seed=%d", seed));
        #1;

        for (int draw = 0; draw < draws; draw++) begin
            offset = offset_sigma_mv * 1e-3 * normal();
            ical_gain = 1.0 + copy_sigma_pct * 1e-2 * normal();
            calibrated = search(VREF + offset, ical_gain);
            if (calibrated == 0 || calibrated == 127) begin
                failed++;
                calibrated = 64;
            end
            lowest = calibrated < lowest ? calibrated : lowest;
            highest = calibrated > highest ? calibrated : highest;

            draw_worst = 0.0;
            for (int output_index = 0; output_index < OUTPUTS; output_index++) begin
                error = 100.0 * ((1.0 + copy_sigma_pct * 1e-2 * normal())
                                 * model.current(calibrated[6:0], 1'b0, model.vdd_nominal) / TARGET - 1.0);
                if (magnitude(error) > magnitude(draw_worst)) draw_worst = error;
            end
            if (magnitude(draw_worst) <= 4.0) within_4++;
            if (magnitude(draw_worst) <= 2.0) within_2++;
            if (magnitude(draw_worst) > magnitude(worst)) begin
                worst = draw_worst;
                worst_draw = draw;
                worst_code = calibrated;
            end
        end

        $display("draws = %0d", draws);
        $display("draws_within_4pct = %0d", within_4);
        $display("draws_within_2pct = %0d", within_2);
        $display("failed_searches = %0d", failed);
        $display("worst_error_pct = %.4f", worst);
        $display("worst_draw = %0d", worst_draw);
        $display("worst_code = %0d", worst_code);
        $display("lowest_code = %0d", lowest);
        $display("highest_code = %0d", highest);
        $finish;
    end

endmodule
