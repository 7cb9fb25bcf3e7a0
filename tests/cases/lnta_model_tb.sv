// ============================================================================
// lnta_model_tb.sv  self-checking testbench of the LNTA model
// ============================================================================

`timescale 1ps / 1fs

module lnta_model_tb;

    parameter real STEP_PS = 2.0;
    parameter bit  NOISE   = 0;

    localparam real PI         = 3.141592653589793;
    localparam real TONE_HZ    = 500e6;
    localparam real VOLTS      = 1e-3;
    localparam real FIRST_HZ   = 490e6;
    localparam real SECOND_HZ  = 500e6;
    localparam real PAIR_VOLTS = 0.05;

    real  rfin, iin, outp, outn, idd;
    logic en;
    int   errors;
    bit   unknown_allowed;
    bit   unknown_input;

    lnta #(.STEP_PS(STEP_PS), .NOISE(NOISE)) dut (
        .rfin(rfin), .en(en), .iin(iin), .outp(outp), .outn(outn), .idd(idd)
    );

    function automatic bit unknown(input real value);
        return value != value;
    endfunction

    function automatic real nan();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            errors++;
            $display("FAIL at %0t ps: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------------------
    // Every step: no unknown output, and nothing out while en is low
    // ------------------------------------------------------------------------

    initial begin
        #(STEP_PS * 0.75);
        forever begin
            if (!unknown_allowed)
                check(!unknown(outp) && !unknown(outn) && !unknown(idd) && !unknown(iin),
                      "unknown output");
            if (en === 1'b0)
                check(outp == 0.0 && outn == 0.0 && idd == dut.i_off,
                      "output or supply current off its power-down value");
            #(STEP_PS);
        end
    end

    // ------------------------------------------------------------------------
    // Tone
    // ------------------------------------------------------------------------

    real tone_volts, pair_volts;
    real now;
    initial begin
        rfin = 0.0;
        #(STEP_PS / 2);
        forever begin
            now = $realtime * 1e-12;
            rfin = unknown_input ? nan() : tone_volts * $sin(2 * PI * TONE_HZ * now)
                + pair_volts * ($sin(2 * PI * FIRST_HZ * now) + $sin(2 * PI * SECOND_HZ * now));
            #(STEP_PS);
        end
    end

    // Peak amplitude of (outp - outn) / 2 at f over a window
    task automatic amplitude_at(input real f, input real window_s, output real result);
        real re, im, t, value;
        int  count;
        re = 0.0;
        im = 0.0;
        count = $rtoi(window_s / (STEP_PS * 1e-12));
        repeat (count) begin
            #(STEP_PS);
            t = $realtime * 1e-12;
            value = (outp - outn) / 2.0;
            re += value * $cos(2 * PI * f * t);
            im -= value * $sin(2 * PI * f * t);
        end
        result = 2.0 * $sqrt(re * re + im * im) / count;
    endtask

    task automatic amplitude(input real window_s, output real result);
        amplitude_at(TONE_HZ, window_s, result);
    endtask

    // One output's transfer at f, from the parameters
    task automatic side(input real f, input real gain, input real f_high, input real f_low,
                        input real delay, output real re, output real im);
        real w, high_re, high_im, low_re, low_im, shape_re, shape_im;
        w = f / f_high;
        high_re = w * w / (1 + w * w);
        high_im = w / (1 + w * w);
        low_re = 1 / (1 + (f / f_low) ** 2);
        low_im = -(f / f_low) / (1 + (f / f_low) ** 2);
        shape_re = high_re * low_re - high_im * low_im;
        shape_im = high_re * low_im + high_im * low_re;
        re = gain * (shape_re * $cos(2 * PI * f * delay) + shape_im * $sin(2 * PI * f * delay));
        im = gain * (shape_im * $cos(2 * PI * f * delay) - shape_re * $sin(2 * PI * f * delay));
    endtask

    // Expected differential transconductance at f
    task automatic expected_gm_at(input real f, output real result);
        real p_re, p_im, n_re, n_im;
        side(f, dut.gain_p, dut.f_high_pass_p, dut.f_low_pass_p, dut.delay_p, p_re, p_im);
        side(f, dut.gain_n, dut.f_high_pass_n, dut.f_low_pass_n, dut.delay_n, n_re, n_im);
        result = $sqrt((p_re + n_re) ** 2 + (p_im + n_im) ** 2) / 2.0;
    endtask

    task automatic expected_gm(output real result);
        expected_gm_at(TONE_HZ, result);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    real settle_s;

    // White noise through the low-pass pole has the variance
    // (g e)^2 (pi / 2) f_low_pass at the output
    task automatic white_case();
        real variance, value, predicted;
        int  count;
        en = 1'b1;
        #(settle_s * 1e12);
        variance = 0.0;
        count = 0;
        repeat (100000) begin
            #(STEP_PS);
            value = (outp - outn) / 2.0;
            variance += value * value;
            count++;
        end
        variance = variance / count;
        predicted = (dut.gain_p * dut.noise_white) ** 2 * PI / 2 * dut.f_low_pass_p;
        $display("white noise: variance %g A^2, expected %g A^2", variance, predicted);
        check(variance > 0.85 * predicted && variance < 1.15 * predicted,
              "white output noise off its parameter");
    endtask

    // The rising part's density near 0.9 GHz, averaged over 20 ns segments
    // and three bins; the expected density is g noise_rise (f / 1 GHz) |H|
    task automatic rising_case();
        real frequencies [3], re [3], im [3], density [3];
        real t, value, measured, predicted, response, shape_re, shape_im;
        int  samples, segments;
        frequencies = '{0.85e9, 0.9e9, 0.95e9};
        en = 1'b1;
        #(settle_s * 1e12);
        samples = $rtoi(20e-9 / (STEP_PS * 1e-12));
        segments = 100;
        foreach (density[k]) density[k] = 0.0;
        repeat (segments) begin
            foreach (re[k]) begin
                re[k] = 0.0;
                im[k] = 0.0;
            end
            repeat (samples) begin
                #(STEP_PS);
                t = $realtime * 1e-12;
                value = (outp - outn) / 2.0;
                foreach (re[k]) begin
                    re[k] += value * $cos(2 * PI * frequencies[k] * t);
                    im[k] -= value * $sin(2 * PI * frequencies[k] * t);
                end
            end
            // One-sided density 2 T |X|^2 / N
            foreach (density[k])
                density[k] += 2 * STEP_PS * 1e-12 * (re[k] ** 2 + im[k] ** 2) / samples / segments;
        end
        measured = 0.0;
        predicted = 0.0;
        foreach (density[k]) begin
            measured += density[k] / 3;
            side(frequencies[k], 1.0, dut.f_high_pass_p, dut.f_low_pass_p, 0.0, shape_re, shape_im);
            response = shape_re ** 2 + shape_im ** 2;
            predicted += (dut.gain_p * dut.noise_rise * frequencies[k] / 1e9) ** 2 * response / 3;
        end
        $display("rising noise: density %g A^2/Hz, expected %g A^2/Hz", measured, predicted);
        check(measured > 0.75 * predicted && measured < 1.25 * predicted,
              "rising output noise off its parameter");
    endtask

    // Two equal tones of amplitude a give the product at 2 f1 - f2 through
    // the transfer there, a^3 abs((3/4) cubic + (25/8) quintic a^2)
    task automatic intermodulation_case();
        real measured, expected, gm;
        en = 1'b1;
        #(settle_s * 1e12);
        amplitude_at(2 * FIRST_HZ - SECOND_HZ, 100e-9, measured);
        expected_gm_at(2 * FIRST_HZ - SECOND_HZ, gm);
        expected = gm * PAIR_VOLTS ** 3 * $abs(0.75 * dut.cubic + 3.125 * dut.quintic * PAIR_VOLTS ** 2);
        $display("intermodulation: %g A, expected %g A", measured, expected);
        check($abs(measured / expected - 1) < 0.01, "intermodulation off the cubic and quintic");
    endtask

    task automatic tone_case();
        real measured, expected, early, late;

        // Wake-up: more than 1 dB low half a time constant after en, within
        // 1 dB after 2.5 time constants
        en = 1'b1;
        #(0.5 * dut.wake_tau * 1e12 - 2000);
        amplitude(2e-9, early);
        #(2.0 * dut.wake_tau * 1e12);
        amplitude(2e-9, late);

        // Settled transconductance
        #(settle_s * 1e12);
        amplitude(20e-9, measured);
        measured = measured / VOLTS;
        expected_gm(expected);
        $display("gm: %g S, expected %g S", measured, expected);
        check($abs(20 * $log10(measured / expected)) < 0.05, "transconductance off its parameters");
        check(early < 0.891 * measured * VOLTS, "settled too early after en");
        check(late > 0.891 * measured * VOLTS, "not settled within the fitted time");
        check(idd == dut.i_on, "supply current off its enabled value");

        // One unknown input sample: unknown outputs for that step only
        unknown_allowed = 1;
        unknown_input = 1;
        #(STEP_PS);
        unknown_input = 0;
        #(3 * STEP_PS);
        unknown_allowed = 0;
        #(20 * STEP_PS);
        amplitude(20e-9, late);
        check($abs(late / VOLTS - measured) < 0.01 * measured, "gain lost after an unknown input");

        // Unknown enable
        unknown_allowed = 1;
        en = 1'bx;
        #(5 * STEP_PS);
        check(unknown(outp) && unknown(outn) && unknown(idd) && unknown(iin),
              "known output with an unknown enable");

        // Power-down
        en = 1'b0;
        #(STEP_PS);
        unknown_allowed = 0;
        #20000;

        // Wake again after 200 ns of power-down, as slowly as the first time
        #180000;
        en = 1'b1;
        #(0.5 * dut.wake_tau * 1e12 - 2000);
        amplitude(2e-9, early);
        #(2.0 * dut.wake_tau * 1e12);
        amplitude(2e-9, late);
        check(early < 0.891 * measured * VOLTS, "settled too early after a short power-down");
        check(late > 0.891 * measured * VOLTS, "not settled within the fitted time after a short power-down");
    endtask

    initial begin
        errors = 0;
        unknown_allowed = 0;
        unknown_input = 0;
        tone_volts = $test$plusargs("tone_case") ? VOLTS : 0.0;
        pair_volts = $test$plusargs("intermodulation_case") ? PAIR_VOLTS : 0.0;
        en = 1'b0;
        #100000;

        settle_s = 12 * dut.wake_tau;
        if (12 / (2 * PI * dut.f_high_pass_p) > settle_s) settle_s = 12 / (2 * PI * dut.f_high_pass_p);
        if (12 / (2 * PI * dut.f_high_pass_n) > settle_s) settle_s = 12 / (2 * PI * dut.f_high_pass_n);

        if ($test$plusargs("white_case")) white_case();
        else if ($test$plusargs("rising_case")) rising_case();
        else if ($test$plusargs("tone_case")) tone_case();
        else if ($test$plusargs("intermodulation_case")) intermodulation_case();
        else $fatal(1, "lnta_model_tb: no case named");

        if (errors == 0) $display("PASS");
        else $display("FAIL: %0d errors", errors);
        $finish;
    end

endmodule
