// Flat vectors for d_cosim: in_vec = {recal, vdd_high, vdd_ok, por_n, run, cmp, clk}, out_vec = {ready, cal_en, code[6:0]}
// A d_cosim instance lists each vector MSB first, as in [recal vdd_high vdd_ok por_n run cmp clk].

module sar_wrap (
    input  logic [6:0] in_vec,
    output logic [8:0] out_vec
);

    sar_ctrl sar (
        .clk     (in_vec[0]),
        .cmp     (in_vec[1]),
        .run     (in_vec[2]),
        .por_n   (in_vec[3]),
        .vdd_ok  (in_vec[4]),
        .vdd_high(in_vec[5]),
        .recal   (in_vec[6]),
        .code    (out_vec[6:0]),
        .cal_en  (out_vec[7]),
        .ready   (out_vec[8])
    );

endmodule
