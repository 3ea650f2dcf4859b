// Litaf power-up calibration in the model: the filter model beside the sequencer's RTL
//
// cal is high from power-up and the input is shorted, so the sequencer sees only the offset
// of this draw. The model starts from the random state that its seed gives, as start-up
// would leave it. The output is read where the comparator reads it, at the fall of ph1e:
// once before the search (code 31, half off) and once 16 cycles after done.

`timescale 1ns / 1ps

module calibrate;

    localparam integer AFTER = 16;
    localparam integer LIMIT = 1024;

    logic ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0, ph2e = 1'b0;
    logic rst_n;
    logic cal = 1'b1;
    logic cmp, half, done;
    logic [5:0] trim;
    real w;

    litaf_model filter (
        .ph1, .ph2, .ph1e, .ph2e, .x(0.0), .cal, .trim, .half, .w, .cmp
    );

    // the sequencer's clock is ph2, whose rising edge falls inside the comparator's valid window
    litaf_cal sequencer (
        .clk(ph2), .rst_n, .cal, .cmp, .trim, .half, .done
    );

    `include "phases.svh"

    integer edges = 0;
    integer done_at = 0;
    real held_before = 0.0;
    logic before_seen = 1'b0;

    // the held output that the comparator decides on in the last cycle of the wait
    always @(negedge ph1e)
        if (rst_n && !half && !done && !before_seen && edges == 255)
            begin
                held_before = w;
                before_seen = 1'b1;
            end

    // edges counted from the reset release, and done read once each edge has set it
    always @(posedge ph2)
        if (rst_n)
            edges = edges + 1;

    always @(negedge ph2)
        if (done === 1'b1 && done_at == 0)
            done_at = edges;

    initial begin
        // power-on reset released before the first edge of ph2
        rst_n = 1'b0;
        #20 rst_n = 1'b1;
        while (done_at == 0 && edges < LIMIT)
            cycle();
        if (done_at == 0) begin
            $display("calibrate: done did not rise within %0d cycles", LIMIT);
            $fatal(1);
        end
        if (!before_seen) begin
            $display("calibrate: the output before the search was not read");
            $fatal(1);
        end
        repeat (AFTER) cycle();
        ph1 = 1'b1;
        ph1e = 1'b1;
        #114 ph1e = 1'b0;
        if (half !== 1'b0 || $isunknown(trim)) begin
            $display("calibrate: half %b and trim %b after done", half, trim);
            $fatal(1);
        end
        $display("code = %0d", trim);
        $display("cycles = %0d", done_at);
        $display("offset_before_signed_mv = %.4f", 1e3 * held_before);
        $display("offset_after_signed_mv = %.4f", 1e3 * w);
        $display("offset_before_mv = %.4f", 1e3 * (held_before < 0.0 ? -held_before : held_before));
        $display("offset_after_mv = %.4f", 1e3 * (w < 0.0 ? -w : w));
        $finish;
    end

endmodule
