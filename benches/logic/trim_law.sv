// Model's output and calibration currents at every code, at the corner's supply

`timescale 1ns / 1ps

// Icarus 13 will not pass one string parameter on to another, so the corner's file comes in
// as a macro from the command line.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params/tt.txt"
`endif

module trim_law;

    real        vdd = 0.0;
    logic [6:0] code = '0;
    logic       cal_en = 1'b0;
    real        iout;
    logic       run;

    bias_model #(.PARAMS(`MODEL_PARAMS)) model (.vdd(vdd), .code(code), .cal_en(cal_en), .iout(iout), .run(run));

    initial begin
        #1;
        for (int trial = 0; trial < 128; trial++)
            $display("law %0d %.6e %.6e", trial, model.current(trial[6:0], 1'b0, model.vdd_nominal),
                     model.current(trial[6:0], 1'b1, model.vdd_nominal));
        $finish;
    end

endmodule
