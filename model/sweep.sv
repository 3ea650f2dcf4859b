// Litaf model sweep: the response from DC to 2 MHz, from the model's impulse response
//
// The model is linear, so the response of one run to a 1 V impulse less that of a run with
// no input is exact, start-up state and offsets included. Its DFT is taken on a 250 Hz grid
// in the band and a 1 kHz grid in the stopband, and every extreme is refined on a 2 Hz grid.
// With +response=FILE the gain is also written on a 1 kHz grid from DC to 2 MHz.

`timescale 1ns / 1ps

module sweep;

    localparam real PERIOD = 250.0;
    localparam real RATE = 4e6;
    localparam integer SAMPLES = 1024;
    localparam real BAND = 200e3;
    localparam real STOP_LOW = 600e3;
    localparam real STOP_HIGH = 2e6;
    localparam real PI = 3.14159265358979;
    localparam real CURVE_STEP = 1e3;

    logic ph1 = 1'b0, ph2 = 1'b0, ph1e = 1'b0, ph2e = 1'b0;
    real impulse = 0.0;
    real quiet = 0.0;
    real w_impulse, w_quiet;
    logic cmp_impulse, cmp_quiet;

    litaf_model driven (
        .ph1, .ph2, .ph1e, .ph2e, .x(impulse), .cal(1'b0), .trim(6'd31), .half(1'b1),
        .w(w_impulse), .cmp(cmp_impulse)
    );
    litaf_model reference (
        .ph1, .ph2, .ph1e, .ph2e, .x(quiet), .cal(1'b0), .trim(6'd31), .half(1'b1),
        .w(w_quiet), .cmp(cmp_quiet)
    );

    real response[SAMPLES];

    `include "phases.svh"

    function real gain_db(input real frequency);
        real angle, re, im;
        integer n;
        re = 0.0;
        im = 0.0;
        for (n = 0; n < SAMPLES; n = n + 1) begin
            angle = 2.0 * PI * frequency * n / RATE;
            re = re + response[n] * $cos(angle);
            im = im - response[n] * $sin(angle);
        end
        gain_db = 10.0 * $log10(re * re + im * im);
    endfunction

    // the extreme of gain_db (sign 1 for a peak, -1 for a dip) within span of frequency
    function real extreme_db(input real frequency, input real span, input real sign);
        real f, value, best;
        best = sign * gain_db(frequency);
        for (f = frequency - span; f <= frequency + span; f = f + 2.0) begin
            value = sign * gain_db(f);
            if (value > best) best = value;
        end
        extreme_db = sign * best;
    endfunction

    real dc_db, band_high, band_low, stop_worst, stop_worst_hz;
    real previous, here, next, f, refined;
    integer n, step, curve;
    string curve_path;

    initial begin
        // the impulse is sampled at the fall of ph1e of cycle 0, and w[n] is held from the
        // fall of ph2 of cycle n
        impulse = 1.0;
        cycle();
        impulse = 0.0;
        response[0] = w_impulse - w_quiet;
        for (n = 1; n < SAMPLES; n = n + 1) begin
            cycle();
            response[n] = w_impulse - w_quiet;
        end
        if (!(response[SAMPLES - 1] * response[SAMPLES - 1] <= 1e-24)) begin
            $display("sweep: the impulse response has not decayed after %0d samples", SAMPLES);
            $fatal(1);
        end

        // passband: every local extreme refined, and both ends
        dc_db = gain_db(0.0);
        band_high = dc_db;
        band_low = dc_db;
        here = gain_db(BAND);
        if (here > band_high) band_high = here;
        if (here < band_low) band_low = here;
        previous = dc_db;
        here = gain_db(250.0);
        for (f = 250.0; f < BAND; f = f + 250.0) begin
            next = gain_db(f + 250.0);
            if (here >= previous && here >= next) begin
                refined = extreme_db(f, 250.0, 1.0);
                if (refined > band_high) band_high = refined;
            end
            if (here <= previous && here <= next) begin
                refined = extreme_db(f, 250.0, -1.0);
                if (refined < band_low) band_low = refined;
            end
            previous = here;
            here = next;
        end

        // stopband: the least attenuation, at an end or at a refined peak
        stop_worst = gain_db(STOP_LOW);
        stop_worst_hz = STOP_LOW;
        here = gain_db(STOP_HIGH);
        if (here > stop_worst) begin
            stop_worst = here;
            stop_worst_hz = STOP_HIGH;
        end
        previous = gain_db(STOP_LOW);
        here = gain_db(STOP_LOW + 1e3);
        for (f = STOP_LOW + 1e3; f < STOP_HIGH; f = f + 1e3) begin
            next = gain_db(f + 1e3);
            if (here >= previous && here >= next) begin
                refined = extreme_db(f, 1e3, 1.0);
                if (refined > stop_worst) begin
                    stop_worst = refined;
                    stop_worst_hz = f;
                end
            end
            previous = here;
            here = next;
        end

        $display("dc_gain_db = %.6f", dc_db);
        $display("gain_100k_db = %.6f", gain_db(100e3));
        $display("gain_200k_db = %.6f", gain_db(200e3));
        $display("gain_573k_db = %.6f", gain_db(573e3));
        $display("gain_600k_db = %.6f", gain_db(600e3));
        $display("gain_1m_db = %.6f", gain_db(1e6));
        $display("ripple_db = %.6f", band_high - band_low);
        $display("stop_min_db = %.6f", dc_db - stop_worst);
        $display("stop_min_hz = %.0f", stop_worst_hz);

        // curve: frequency in Hz and gain in dB, a line each
        if ($value$plusargs("response=%s", curve_path)) begin
            curve = $fopen(curve_path, "w");
            if (curve == 0) begin
                $display("sweep: cannot write %s", curve_path);
                $fatal(1);
            end
            $fdisplay(curve, "# frequency_hz gain_db");
            for (step = 0; step * CURVE_STEP <= STOP_HIGH; step = step + 1)
                $fdisplay(curve, "%.0f %.6f", step * CURVE_STEP, gain_db(step * CURVE_STEP));
            $fclose(curve);
        end
        $finish;
    end

endmodule
