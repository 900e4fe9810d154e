// Model's output and calibration currents at every code, at the corner's supply, after start-up,
// and its supply check at the codes where it was characterised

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
    int         check_codes [2] = '{72, 120};

    bias_model #(.PARAMS(`MODEL_PARAMS)) model (.vdd(vdd), .code(code), .cal_en(cal_en), .iout(iout), .run(run));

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
        foreach (check_codes[index]) begin
            $display("threshold %0d %.6f %.6f", check_codes[index],
                     model.check_level(7'(check_codes[index]), 1'b0, 1'b0),
                     model.check_level(7'(check_codes[index]), 1'b0, 1'b1));
        end
        $finish;
    end

endmodule
