// Litaf real-number model: the charge on each summing node, one equation a phase
//
// Every voltage is differential (p side minus n side) in volts, and every capacitor is the
// mean of its two sides in fF, so a charge is in fF V. Each OTA holds its virtual ground
// (p minus n) at offset - vout / gain, and every capacitor on the node, the parasitic
// included, holds charge against it. The switched capacitors take their far plates to VCMI
// outside their own phase, which is zero in differential terms. Each update runs at the
// fall of the early phase that ends it, when the switches open on settled values.

`timescale 1ns / 1ps

module litaf_model (
    input  logic       ph1,
    input  logic       ph2,
    input  logic       ph1e,
    input  logic       ph2e,
    input  real        x,
    input  logic       cal,
    input  logic [5:0] trim,
    input  logic       half,
    output real        w,
    output logic       cmp
);

    // A plusarg that is given must be a plain number: Icarus reads "abc" as 0 with a warning.
    function real setting(input string name, input real fallback);
        string text, rest;
        real value;
        integer count;
        if (!$value$plusargs({name, "=%s"}, text)) return fallback;
        count = $sscanf(text, "%f%s", value, rest);
        if (count != 1) begin
            $display("litaf_model: +%s=%s is not a number", name, text);
            $fatal(1);
        end
        return value;
    endfunction

    task automatic require(input string name, input real value, input real least);
        if (!(value >= least)) begin
            $display("litaf_model: %s = %g is out of range", name, value);
            $fatal(1);
        end
    endtask

    // capacitors in fF, 53 fF a unit
    real ca, cf1, cb1, cf2, cs, cb2, cf3, cf4, cf4r, c4a, c4b, c4c, c4d;
    real p1, p2, p3, p4;
    real ps1, ps2, ps3, ps4;
    real ps1w, ps1f;

    // amplifiers, comparator and trim DAC
    real gain1, gain2, gain3, gain4;
    real offset1, offset2, offset3, offset4;
    real cmp_offset, cmp_white, cmp_lowpass, cmp_pole;
    real step[6];
    real half_step;
    integer seed;

    // the comparator's low-pass noise, referred to w
    real cmp_state;

    // accumulator outputs, their virtual grounds and the summer's next output
    real f1, s, f2, w_next;
    real vg1, vg2, vg3, vg4;

    // charge each switched capacitor brings to its virtual ground when it joins it
    real q_ca, q_cb2, q_cb1, q_4a, q_4b, q_4r;

    integer i;
    real shift, q_trim;

    function real uniform();
        uniform = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
    endfunction

    function real gaussian();
        gaussian = $sqrt(-2.0 * $ln(uniform())) * $cos(2.0 * 3.14159265358979 * uniform());
    endfunction

    // Output of an OTA whose summing node holds charge q once its integrating phase settles:
    // total node capacitance node_c, capacitors to its own output out_c, and drive the
    // charge of the capacitors held at other known voltages (sum of C v).
    function real settle(input real q, input real node_c, input real out_c, input real drive,
                         input real offset, input real gain);
        settle = (node_c * offset - drive - q) / (out_c + node_c / gain);
    endfunction

    initial begin
        ca    = setting("ca", 5 * 53.0);
        cf1   = setting("cf1", 17 * 53.0);
        cb1   = setting("cb1", 3 * 53.0);
        cf2   = setting("cf2", 11 * 53.0);
        cs    = setting("cs", 9 * 53.0);
        cb2   = setting("cb2", 4 * 53.0);
        cf3   = setting("cf3", 16 * 53.0);
        cf4   = setting("cf4", 4 * 53.0);
        cf4r  = setting("cf4r", 4 * 53.0);
        c4a   = setting("c4a", 2 * 53.0);
        c4b   = setting("c4b", 2 * 53.0);
        c4c   = setting("c4c", 2 * 53.0);
        c4d   = setting("c4d", 2 * 53.0);
        p1    = setting("p1", 53.0);
        p2    = setting("p2", 53.0);
        p3    = setting("p3", 53.0);
        p4    = setting("p4", 53.0);

        // Strays of the plates that join each node only while its OTA integrates, and that
        // sit at VCMI otherwise. The defaults are the drawn array's at tt, and ps4 adds the
        // trim DAC's series unit in series with its 64 units (49 fF).
        ps1   = setting("ps1", 90.0);
        ps2   = setting("ps2", 62.0);
        ps3   = setting("ps3", 168.0);
        ps4   = setting("ps4", 249.0);

        // The parts of ps1 that face the input plates of CF4' and C4a, which hold -w and f1
        // on ph1 while Ca's top plate samples at VCMI. They bring the summer's output and
        // f1's last value to OTA1 (1.34 and 0.78 fF in the drawn array), so they count with
        // the input charge. Zero unless given.
        ps1w  = setting("ps1w", 0.0);
        ps1f  = setting("ps1f", 0.0);

        gain1 = setting("ota1_gain", 3162.0);
        gain2 = setting("ota2_gain", 3162.0);
        gain3 = setting("ota3_gain", 3162.0);
        gain4 = setting("ota4_gain", 3162.0);
        offset1 = 1e-3 * setting("ota1_offset_mv", 0.0);
        offset2 = 1e-3 * setting("ota2_offset_mv", 0.0);
        offset3 = 1e-3 * setting("ota3_offset_mv", 0.0);
        offset4 = 1e-3 * setting("ota4_offset_mv", 0.0);

        cmp_offset  = 1e-3 * setting("cmp_offset_mv", 0.0);
        cmp_white   = 1e-3 * setting("cmp_noise_white_mv", 0.1);
        cmp_lowpass = 1e-3 * setting("cmp_noise_lowpass_mv", 0.0);
        cmp_pole    = setting("cmp_noise_pole", 0.0);
        for (i = 0; i < 6; i = i + 1)
            step[i] = 1e-3 * setting($sformatf("trim_step%0d_mv", i), 1.5 * (1 << i));
        half_step = 1e-3 * setting("half_step_mv", 0.75);
        seed = $rtoi(setting("seed", 1.0));

        require("ca", ca, 1.0);
        require("cf1", cf1, 1.0);
        require("cb1", cb1, 1.0);
        require("cf2", cf2, 1.0);
        require("cs", cs, 1.0);
        require("cb2", cb2, 1.0);
        require("cf3", cf3, 1.0);
        require("cf4", cf4, 1.0);
        require("cf4r", cf4r, 1.0);
        require("c4a", c4a, 1.0);
        require("c4b", c4b, 1.0);
        require("c4c", c4c, 1.0);
        require("c4d", c4d, 1.0);
        require("p1", p1, 0.0);
        require("p2", p2, 0.0);
        require("p3", p3, 0.0);
        require("p4", p4, 0.0);
        require("ps1", ps1, 0.0);
        require("ps2", ps2, 0.0);
        require("ps3", ps3, 0.0);
        require("ps4", ps4, 0.0);
        require("ps1w", ps1w, 0.0);
        require("ps1f", ps1f, 0.0);
        require("ps1 less ps1w and ps1f", ps1 - ps1w - ps1f, 0.0);
        require("ota1_gain", gain1, 1.0);
        require("ota2_gain", gain2, 1.0);
        require("ota3_gain", gain3, 1.0);
        require("ota4_gain", gain4, 1.0);
        require("cmp_noise_white_mv", cmp_white, 0.0);
        require("cmp_noise_lowpass_mv", cmp_lowpass, 0.0);
        require("cmp_noise_pole", cmp_pole, 0.0);
        if (!(cmp_pole < 1.0)) begin
            $display("litaf_model: cmp_noise_pole = %g is out of range", cmp_pole);
            $fatal(1);
        end

        // start-up leaves each accumulator anywhere in its differential swing
        f1 = uniform() - 0.5;
        s  = uniform() - 0.5;
        f2 = uniform() - 0.5;
        w  = uniform() - 0.5;
        w_next = w;
        vg1 = offset1 - f1 / gain1;
        vg2 = offset2 - s / gain2;
        vg3 = offset3 - f2 / gain3;
        vg4 = offset4 - w / gain4;
        q_ca = ps1w * w - ps1f * f1;
        q_cb2 = 0.0;
        q_cb1 = cb1 * f2;
        q_4a = -c4a * f1;
        q_4b = -c4b * f2;
        q_4r = cf4r * w;
        cmp_state = cmp_lowpass * gaussian();
        cmp = 1'b0;
    end

    // end of ph1: the input plates open on x (VCMO in calibration), the summer's ph1
    // capacitors on f1, f2 and -w, and the latch decides on the held output. The low-pass
    // noise moves on once a cycle whether or not cal is high, and keeps its rms.
    always @(negedge ph1e) begin
        if ($isunknown(cal))
            $error("litaf_model: cal is unknown at the fall of ph1e; the input is taken");
        q_ca  = -ca * (cal ? 0.0 : x) + ps1w * w - ps1f * f1;
        q_cb2 = cb2 * (cal ? 0.0 : x);
        q_4a  = -c4a * f1;
        q_4b  = -c4b * f2;
        q_4r  = cf4r * w;
        cmp_state = cmp_pole * cmp_state
                  + $sqrt(1.0 - cmp_pole * cmp_pole) * cmp_lowpass * gaussian();
        if (cal)
            cmp = (w - cmp_offset + cmp_state + cmp_white * gaussian()) > 0.0;
    end

    // OTA2 integrates on ph1: Cb1 dumps -f2 of the last ph2 with its input plate at VCMO
    always @(negedge ph1) begin
        s = settle((cf2 + p2) * vg2 - cf2 * s + q_cb1, cf2 + cb1 + p2 + ps2, cf2, 0.0,
                   offset2, gain2);
        vg2 = offset2 - s / gain2;
    end

    // OTA1, OTA3 and the summer integrate on ph2
    always @(negedge ph2e) begin
        // Ca joins CF1 between g1 and f1
        f1 = settle((cf1 + p1) * vg1 - cf1 * f1 + q_ca, cf1 + ca + p1 + ps1, cf1 + ca, 0.0,
                    offset1, gain1);
        vg1 = offset1 - f1 / gain1;

        // Cb2 joins CF3 between g3 and f2, and Cs takes -s delay-free
        f2 = settle((cf3 + p3) * vg3 - cf3 * f2 + q_cb2, cf3 + cb2 + cs + p3 + ps3, cf3 + cb2,
                    -cs * s, offset3, gain3);
        vg3 = offset3 - f2 / gain3;

        // The trim DAC brings its charge to the n side, so it counts negative here. It is
        // scaled so that its DC shift of w is exactly the measured step sum.
        if ($isunknown({trim, half}))
            $error("litaf_model: trim or half is unknown at the fall of ph2e; taken as 0");
        shift = (half === 1'b1) ? half_step : 0.0;
        for (i = 0; i < 6; i = i + 1)
            shift = shift + ((trim[i] === 1'b1) ? step[i] : 0.0) - step[i] / 2.0;
        q_trim = -shift * (cf4r + (c4a + c4b + c4c + c4d + cf4r + ps4) / gain4);

        // C4a, C4b and CF4' dump what they held on ph1, C4c and C4d take -f1 and -f2
        // delay-free, and CF4 is never reset
        w_next = settle((cf4 + p4) * vg4 - cf4 * w + q_4a + q_4b + q_4r + q_trim,
                        cf4 + c4a + c4b + c4c + c4d + cf4r + p4 + ps4, cf4,
                        -c4c * f1 - c4d * f2, offset4, gain4);
        vg4 = offset4 - w_next / gain4;

        // Cb1 opens on -f2
        q_cb1 = cb1 * f2;
    end

    // held from the fall of ph2 through ph1
    always @(negedge ph2)
        w = w_next;

endmodule
