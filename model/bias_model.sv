// Real-number model of the bias loop at one corner. The trim string is the trim array's fixed
// resistance less the steps that the set code bits short, plus the half-LSB segment while
// cal_en is high. The core's current against R_S is a power law between knots characterised
// with the supply at 1.98 V, each segment with its own exponent, and the supply moves it by S.
// At the top codes and low supply the loop's devices run out of headroom, so the current then
// bends over a soft limit fitted at the corner's supply. The loop conducts t_start after the
// supply comes up, and run follows the supply check, whose thresholds rise with the loop
// current and so with the trial code.

`timescale 1ns / 1ps

module bias_model #(
    parameter string PARAMS = "model_params.txt"
) (
    input  real        vdd,
    input  logic [6:0] code,
    input  logic       cal_en,
    output real        iout,
    output logic       run
);

    localparam int KNOTS = 8;

    // corner parameters, read from PARAMS
    real vdd_nominal;
    real r_zero;
    real r_step [0:6];
    real r_half;
    real knot_r [0:KNOTS-1];
    real knot_i [0:KNOTS-1];
    real knot_supply;
    real compression_n;
    real compression_knee;
    real supply_sensitivity;
    real t_start_us;
    real check_fall;
    real check_rise;
    real check_fall_top;
    real check_rise_top;

    initial load_params(PARAMS);

    task automatic load_params(input string path);
        int    file;
        int    count;
        string line;
        string name;
        int    known;
        begin
            file = $fopen(path, "r");
            if (file == 0) $fatal(1, "bias_model: cannot open %s", path);
            while ($fgets(line, file)) begin
                count = 0;
                if ($sscanf(line, "%s =", name) != 1)
                    continue;
                known++;
                if (name == "vdd")
                    count = $sscanf(line, "%s = %f", name, vdd_nominal);
                else if (name == "r_zero")
                    count = $sscanf(line, "%s = %f", name, r_zero);
                else if (name == "r_step")
                    count = $sscanf(line, "%s = %f %f %f %f %f %f %f", name, r_step[0], r_step[1], r_step[2],
                                    r_step[3], r_step[4], r_step[5], r_step[6]) - 6;
                else if (name == "r_half")
                    count = $sscanf(line, "%s = %f", name, r_half);
                else if (name == "knot_r")
                    count = $sscanf(line, "%s = %f %f %f %f %f %f %f %f", name, knot_r[0], knot_r[1], knot_r[2],
                                    knot_r[3], knot_r[4], knot_r[5], knot_r[6], knot_r[7]) - 7;
                else if (name == "knot_i")
                    count = $sscanf(line, "%s = %f %f %f %f %f %f %f %f", name, knot_i[0], knot_i[1], knot_i[2],
                                    knot_i[3], knot_i[4], knot_i[5], knot_i[6], knot_i[7]) - 7;
                else if (name == "knot_supply")
                    count = $sscanf(line, "%s = %f", name, knot_supply);
                else if (name == "compression_n")
                    count = $sscanf(line, "%s = %f", name, compression_n);
                else if (name == "compression_knee")
                    count = $sscanf(line, "%s = %f", name, compression_knee);
                else if (name == "s")
                    count = $sscanf(line, "%s = %f", name, supply_sensitivity);
                else if (name == "t_start_us")
                    count = $sscanf(line, "%s = %f", name, t_start_us);
                else if (name == "check_fall")
                    count = $sscanf(line, "%s = %f", name, check_fall);
                else if (name == "check_rise")
                    count = $sscanf(line, "%s = %f", name, check_rise);
                else if (name == "check_fall_top")
                    count = $sscanf(line, "%s = %f", name, check_fall_top);
                else if (name == "check_rise_top")
                    count = $sscanf(line, "%s = %f", name, check_rise_top);
                else begin
                    known--;
                    count = 2;
                end
                if (count != 2) $fatal(1, "bias_model: bad line in %s: %s", path, line);
            end
            $fclose(file);
            if (known != 15) $fatal(1, "bias_model: %s holds %0d of the 15 parameters", path, known);
        end
    endtask

    // trim string
    function automatic real string_resistance(input logic [6:0] trim, input logic half);
        real resistance;
        begin
            resistance = r_zero + (half ? r_half : 0.0);
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if (trim[bit_index]) resistance -= r_step[bit_index];
            return resistance;
        end
    endfunction

    // core current against R_S
    // Knots run from the lowest code (highest R) up; outside them the end segments extend.
    function automatic real core_current(input real resistance);
        int  segment;
        real exponent;
        begin
            segment = 0;
            while (segment < KNOTS - 2 && resistance < knot_r[segment + 1])
                segment++;
            exponent = $ln(knot_i[segment + 1] / knot_i[segment]) / $ln(knot_r[segment] / knot_r[segment + 1]);
            return knot_i[segment] * (resistance / knot_r[segment]) ** (-exponent);
        end
    endfunction

    // headroom limit, none where the fit found no compression
    function automatic real compressed(input real current);
        if (compression_n <= 0.0)
            return current;
        return current * (1.0 + (current / compression_knee) ** compression_n) ** (-1.0 / compression_n);
    endfunction

    // output current at a code and supply, with the loop conducting
    function automatic real current(input logic [6:0] trim, input logic half, input real supply);
        return compressed(core_current(string_resistance(trim, half))
                          * (1.0 + supply_sensitivity * (supply - knot_supply) / 1.8));
    endfunction

    // supply check thresholds at a trial, straight in the core current between codes 72 and 120
    function automatic real check_level(input logic [6:0] trim, input logic half, input logic rising);
        real share;
        share = (core_current(string_resistance(trim, half)) - knot_i[4]) / (knot_i[7] - knot_i[4]);
        return rising ? check_rise + share * (check_rise_top - check_rise)
                      : check_fall + share * (check_fall_top - check_fall);
    endfunction

    // start-up and supply check
    // run comes back 1 us after the supply clears the rising threshold, about as long as the
    // start-up block's dip when a high trial trips its check.
    localparam real CHECK_RECOVERY_NS = 1000.0;

    logic powered = 1'b0;
    logic conducting = 1'b0;
    logic supply_ok = 1'b0;

    always @(vdd) begin
        if (vdd > 0.1 && !powered) powered = 1'b1;
        if (vdd <= 0.1) powered = 1'b0;
    end

    always @(vdd or code or cal_en) begin
        if (vdd < check_level(code, cal_en, 1'b0)) supply_ok = 1'b0;
        else if (!supply_ok && vdd > check_level(code, cal_en, 1'b1)) supply_ok <= #(CHECK_RECOVERY_NS) 1'b1;
    end

    always @(posedge powered) begin
        #(t_start_us * 1000.0);
        if (powered) conducting = 1'b1;
    end

    always @(negedge powered) conducting = 1'b0;

    assign run  = conducting && supply_ok;
    assign iout = conducting ? current(code, cal_en, vdd) : 0.0;

endmodule
