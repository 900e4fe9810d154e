// SAR controller from power-up through a reset of two falling clock edges

`timescale 1ns / 1ps

module sar_reset_tb;

    localparam real HALF_PERIOD_NS = 5000.0;

    logic       clk = 1'b1;
    logic       cmp = 1'b0;
    logic       run = 1'b0;
    logic [6:0] code;
    logic       cal_en;
    logic       ready;

    sar_ctrl sar (
        .clk   (clk),
        .cmp   (cmp),
        .run   (run),
        .code  (code),
        .cal_en(cal_en),
        .ready (ready)
    );

    // clk starts high, so the first falling edge is a real sample and not the start of time
    always #(HALF_PERIOD_NS) clk = ~clk;

    function automatic int unknown_bits(input logic [8:0] outputs);
        int count = 0;
        for (int i = 0; i < 9; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                count++;
            end
        end
        return count;
    endfunction

    initial begin
        int count;

        // run low over two falling edges, then 2 us to settle
        repeat (2) @(negedge clk);
        #2000;

        $timeformat(-6, 1, " us", 0);
        $display("after reset at %t: code %b, cal_en %b, ready %b", $realtime, code, cal_en, ready);
        count = unknown_bits({ready, cal_en, code});
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
