// Litaf model check of the comparator's low-pass noise: its rms and its correlation from one
// cycle to the next over a long calibration run, printed for the tests to judge

`timescale 1ns / 1ps

module noise_check;

    logic ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0, ph2e = 1'b0;
    real w;
    logic cmp;

    litaf_model dut (
        .ph1, .ph2, .ph1e, .ph2e, .x(0.0), .cal(1'b1), .trim(6'd31), .half(1'b1), .w, .cmp
    );

    `include "phases.svh"

    real value, last, power, product;
    integer cycles, n;

    initial begin
        cycles = $value$plusargs("cycles=%f", value) ? $rtoi(value) : 20000;
        power = 0.0;
        product = 0.0;
        #1 last = dut.cmp_state;
        for (n = 0; n < cycles; n = n + 1) begin
            cycle();
            power = power + dut.cmp_state * dut.cmp_state;
            product = product + dut.cmp_state * last;
            last = dut.cmp_state;
        end
        $display("lowpass_rms_mv = %.6f", 1e3 * $sqrt(power / cycles));
        $display("lowpass_lag1 = %.6f", product / power);
        $finish;
    end

endmodule
