// Real-number model of the bias loop at one corner, with the supply monitor. The trim string is
// the trim array's fixed resistance less the steps that the set code bits short, plus the
// half-LSB segment while cal_en is high. The core's current against R_S is a power law between
// knots, the loop's currents at 1.98 V with the soft limit taken out, each segment with its own
// exponent, and the supply moves it by S. At the top codes and low supply the loop runs out of
// headroom, so the string's drop I R_S bends over a knee that rises with the supply:
// I (1 + (I R_S / knee)^n)^(-1/n), with knee = slope (vdd - floor). The loop conducts, and run is
// high, from t_start after the supply passes 0.1 V until it falls back under it, so a dip to 1 V
// leaves it conducting. The monitor compares vdd with fixed thresholds, each with hysteresis.
// por_n rises por_delay_us after vdd passes por_rise, and vdd_ok and vdd_high also need por_n
// high and vref above vref_low.

`timescale 1ns / 1ps

module bias_model #(
    parameter string PARAMS = "model_params.txt"
) (
    input  real        vdd,
    input  real        vref,
    input  logic [6:0] code,
    input  logic       cal_en,
    output real        iout,
    output logic       run,
    output logic       por_n,
    output logic       vdd_ok,
    output logic       vdd_high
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
    real compression_slope;
    real compression_floor;
    real supply_sensitivity;
    real t_start_us;
    real por_rise;
    real por_fall;
    real por_delay_us;
    real ok_rise;
    real ok_fall;
    real high_rise;
    real high_fall;
    real vref_low;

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
                else if (name == "compression_slope")
                    count = $sscanf(line, "%s = %f", name, compression_slope);
                else if (name == "compression_floor")
                    count = $sscanf(line, "%s = %f", name, compression_floor);
                else if (name == "s")
                    count = $sscanf(line, "%s = %f", name, supply_sensitivity);
                else if (name == "t_start_us")
                    count = $sscanf(line, "%s = %f", name, t_start_us);
                else if (name == "por_rise")
                    count = $sscanf(line, "%s = %f", name, por_rise);
                else if (name == "por_fall")
                    count = $sscanf(line, "%s = %f", name, por_fall);
                else if (name == "por_delay_us")
                    count = $sscanf(line, "%s = %f", name, por_delay_us);
                else if (name == "ok_rise")
                    count = $sscanf(line, "%s = %f", name, ok_rise);
                else if (name == "ok_fall")
                    count = $sscanf(line, "%s = %f", name, ok_fall);
                else if (name == "high_rise")
                    count = $sscanf(line, "%s = %f", name, high_rise);
                else if (name == "high_fall")
                    count = $sscanf(line, "%s = %f", name, high_fall);
                else if (name == "vref_low")
                    count = $sscanf(line, "%s = %f", name, vref_low);
                else begin
                    known--;
                    count = 2;
                end
                if (count != 2) $fatal(1, "bias_model: bad line in %s: %s", path, line);
            end
            $fclose(file);
            if (known != 20) $fatal(1, "bias_model: %s holds %0d of the 20 parameters", path, known);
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
    // Under the floor the knee is gone, and so is the current, which the law reaches smoothly.
    function automatic real compressed(input real current, input real resistance, input real supply);
        real knee;
        begin
            if (compression_n <= 0.0)
                return current;
            knee = compression_slope * (supply - compression_floor);
            if (knee <= 0.0)
                return 0.0;
            return current * (1.0 + (current * resistance / knee) ** compression_n) ** (-1.0 / compression_n);
        end
    endfunction

    // output current at a code and supply, with the loop conducting
    function automatic real current(input logic [6:0] trim, input logic half, input real supply);
        real resistance;
        begin
            resistance = string_resistance(trim, half);
            return compressed(core_current(resistance) * (1.0 + supply_sensitivity * (supply - knot_supply) / 1.8),
                              resistance, supply);
        end
    endfunction

    // start-up
    logic powered = 1'b0;
    logic conducting = 1'b0;

    always @(vdd) begin
        if (vdd > 0.1 && !powered) powered = 1'b1;
        if (vdd <= 0.1) powered = 1'b0;
    end

    always @(posedge powered) begin
        #(t_start_us * 1000.0);
        if (powered) conducting = 1'b1;
    end

    always @(negedge powered) conducting = 1'b0;

    assign run  = conducting;
    assign iout = conducting ? current(code, cal_en, vdd) : 0.0;

    // supply monitor
    // The outputs stay unknown until the supply first moves, as a monitor without a supply
    // would, so the logic's asynchronous resets see a falling edge in simulation.
    logic    por_armed = 1'b0;
    realtime por_armed_at = 0.0;

    always @(vdd) begin
        if (vdd < por_fall) begin
            por_armed = 1'b0;
            por_n = 1'b0;
        end else if (vdd > por_rise && !por_armed) begin
            por_armed = 1'b1;
            por_armed_at = $realtime;
        end
    end

    // A dip under por_fall during the delay starts it again at the next pass.
    always @(posedge por_armed) begin
        while (por_armed && por_n !== 1'b1) begin
            if ($realtime >= por_armed_at + por_delay_us * 1000.0) por_n = 1'b1;
            else #(por_armed_at + por_delay_us * 1000.0 - $realtime);
        end
    end

    // Each output uses its falling threshold only while it is high, as the monitor's taps do, so
    // a supply inside the hysteresis band keeps whichever state the gating left.
    always @(vdd or vref or por_n) begin
        vdd_ok   = por_n === 1'b1 && vref >= vref_low && vdd > (vdd_ok === 1'b1 ? ok_fall : ok_rise);
        vdd_high = por_n === 1'b1 && vref >= vref_low && vdd > (vdd_high === 1'b1 ? high_fall : high_rise);
    end

endmodule
