// Model's output current at every code, at the corner's supply, after start-up

`timescale 1ns / 1ps

module model_law_tb;

    real        vdd = 0.0;
    logic [6:0] code = '0;
    logic       cal_en = 1'b0;
    real        iout;
    logic       run;

    bias_model model (.vdd(vdd), .code(code), .cal_en(cal_en), .iout(iout), .run(run));

    initial begin
        #1 vdd = model.vdd_nominal;
        #(model.t_start_us * 1000.0 + 10.0);
        if (!run) $fatal(1, "model_law_tb: run is low after start-up");
        for (int trial = 0; trial < 128; trial++) begin
            code = trial[6:0];
            #10;
            $display("law %0d %.6e %.6e", trial, model.string_resistance(code, 1'b0), iout);
        end
        $finish;
    end

endmodule
