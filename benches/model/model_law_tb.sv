// Model's output and calibration currents at every code, at the corner's supply, after start-up,
// codes 0, 64 and 127 at both supply ends, and the supply monitor's trips on a slow sweep

`timescale 1ns / 1ps

// Icarus 13 will not pass one string parameter on to another, so a parameter file other than
// the one in the working folder comes in as a macro from the command line.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model_params.txt"
`endif

module model_law_tb;

    real        vdd = 0.0;
    logic [6:0] code = '0;
    logic       cal_en = 1'b0;
    real        iout;
    logic       run;
    logic       vdd_ok;
    logic       vdd_high;
    real        ok_fall = 0.0;
    real        ok_rise = 0.0;
    real        high_fall = 0.0;
    real        high_rise = 0.0;

    bias_model #(.PARAMS(`MODEL_PARAMS)) model (.vdd(vdd), .vref(0.5), .code(code), .cal_en(cal_en), .iout(iout),
                                                 .run(run), .por_n(), .vdd_ok(vdd_ok), .vdd_high(vdd_high));

    // supply steps of 1 mV from one level to another, noting where the monitor's outputs move
    task automatic sweep(input real target);
        real  step;
        logic was_ok;
        logic was_high;
        step = target > vdd ? 0.001 : -0.001;
        while ((step > 0.0 && vdd < target) || (step < 0.0 && vdd > target)) begin
            was_ok = vdd_ok;
            was_high = vdd_high;
            vdd += step;
            #100;
            if (vdd_ok && !was_ok) ok_rise = vdd;
            if (!vdd_ok && was_ok) ok_fall = vdd;
            if (vdd_high && !was_high) high_rise = vdd;
            if (!vdd_high && was_high) high_fall = vdd;
        end
    endtask

    initial begin
        #1 vdd = model.vdd_nominal;
        #(model.t_start_us * 1000.0 + 10.0);
        if (!run) $fatal(1, "model_law_tb: run is low after start-up");
        for (int trial = 0; trial < 128; trial++) begin
            code = trial[6:0];
            #10;
            $display("law %0d %.6e %.6e %.6e", trial, model.string_resistance(code, 1'b0), iout,
                     model.current(code, 1'b1, model.vdd_nominal));
        end

        // codes 0, 64 and 127 at the supply ends
        for (int millivolts = 1620; millivolts <= 1980; millivolts += 360) begin
            vdd = millivolts / 1000.0;
            for (int checked = 0; checked < 3; checked++) begin
                code = checked == 0 ? 7'd0 : checked == 1 ? 7'd64 : 7'd127;
                #10;
                $display("end %0d %0d %.6e", code, millivolts, iout);
            end
        end
        vdd = model.vdd_nominal;
        #10;

        // up past vdd_high, down under vdd_ok but above por_fall, and back
        sweep(2.1);
        sweep(model.por_fall + 0.05);
        sweep(model.vdd_nominal);
        $display("monitor %.4f %.4f %.4f %.4f", ok_fall, ok_rise, high_fall, high_rise);
        $finish;
    end

endmodule
