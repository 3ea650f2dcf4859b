// Litaf model check: a steady input, trim code and calibration level from plusargs, and the
// settled output and comparator decisions printed for the tests to judge

`timescale 1ns / 1ps

module check;

    logic ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0, ph2e = 1'b0;
    real x;
    logic cal, half;
    logic [5:0] code;
    real w;
    logic cmp;

    litaf_model dut (.ph1, .ph2, .ph1e, .ph2e, .x, .cal, .trim(code), .half, .w, .cmp);

    real value;
    integer cycles, ones, n;

    `include "phases.svh"

    initial begin
        x = $value$plusargs("x=%f", value) ? value : 0.0;
        cal = $value$plusargs("cal=%f", value) ? (value != 0.0) : 1'b0;
        half = $value$plusargs("half=%f", value) ? (value != 0.0) : 1'b0;
        code = $value$plusargs("code=%f", value) ? $rtoi(value) : 6'd32;
        cycles = $value$plusargs("cycles=%f", value) ? $rtoi(value) : 400;

        #1 $display("start_w_mv = %.9f", 1e3 * w);
        ones = 0;
        for (n = 0; n < cycles; n = n + 1) begin
            cycle();
            if (n >= cycles - 100 && cmp) ones = ones + 1;
        end
        $display("w_mv = %.9f", 1e3 * w);
        $display("cmp_ones = %0d", ones);
        $finish;
    end

endmodule
