// ============================================================================
// lnta.sv  Jiant LNTA real-number model
// ============================================================================

`timescale 1ps / 1fs

module lnta #(
    parameter string PARAMS  = "lnta.params",
    parameter real   STEP_PS = 2.0,
    parameter int    SEED    = 1,
    parameter bit    NOISE   = 1
) (
    input  real  rfin,      // V at the pin
    input  logic en,
    output real  iin,       // A into rfin
    output real  outp,      // A out of outp into the mixer
    output real  outn,      // A out of outn into the mixer
    output real  idd        // A from vdd
);

    // ------------------------------------------------------------------------
    // Parameters, read from the file fitted at one corner
    // ------------------------------------------------------------------------

    real gain_p, gain_n;                // S, mid-band transconductance of each output
    real delay_p, delay_n;              // s, excess phase of each output as a delay
    real f_high_pass_p, f_high_pass_n;  // Hz, coupling and bias zero
    real f_low_pass_p, f_low_pass_n;    // Hz, output pole
    real cubic;                         // 1/V^2, input-referred a3/a1
    real quintic;                       // 1/V^4, input-referred a5/a1
    real noise_white;                   // V/sqrt(Hz) at the pin
    real noise_rise;                    // V/sqrt(Hz) of the rising part at 1 GHz
    real r_in, c_in;                    // input match
    real i_on, i_off;                   // A, supply current enabled and in power-down
    real wake_tau;                      // s, gain settling after en rises

    localparam int NAMES = 17;

    // Neither NaN nor infinite
    function automatic bit finite(input real value);
        return value == value && value - value == 0.0;
    endfunction

    // First character of a right-justified text vector
    function automatic [7:0] leading(input reg [8*24-1:0] text);
        leading = 8'h00;
        for (int index = 0; index < 24; index++)
            if (text[8*index +: 8] != 8'h00) leading = text[8*index +: 8];
    endfunction

    function automatic void load(input string path);
        int    handle, count;
        real   value;
        reg [8*24-1:0]  name;   // Icarus reads %s into a vector, not a string
        reg [8*256-1:0] rest;
        bit [NAMES-1:0] found;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "lnta: no parameter file %s", path);
        found = '0;
        while (!$feof(handle)) begin
            count = $fscanf(handle, "%s", name);
            if (count == -1) break;

            // Comment lines
            if (leading(name) == "#") begin
                void'($fgets(rest, handle));
                continue;
            end

            count = $fscanf(handle, "%f\n", value);
            if (count != 1) $fatal(1, "lnta: %s: %0s has no number", path, name);
            case (name)
                "gain_p":        begin gain_p        = value; found[0]  = 1; end
                "gain_n":        begin gain_n        = value; found[1]  = 1; end
                "delay_p":       begin delay_p       = value; found[2]  = 1; end
                "delay_n":       begin delay_n       = value; found[3]  = 1; end
                "f_high_pass_p": begin f_high_pass_p = value; found[4]  = 1; end
                "f_high_pass_n": begin f_high_pass_n = value; found[5]  = 1; end
                "f_low_pass_p":  begin f_low_pass_p  = value; found[6]  = 1; end
                "f_low_pass_n":  begin f_low_pass_n  = value; found[7]  = 1; end
                "cubic":         begin cubic         = value; found[8]  = 1; end
                "quintic":       begin quintic       = value; found[9]  = 1; end
                "noise_white":   begin noise_white   = value; found[10] = 1; end
                "noise_rise":    begin noise_rise    = value; found[11] = 1; end
                "r_in":          begin r_in          = value; found[12] = 1; end
                "c_in":          begin c_in          = value; found[13] = 1; end
                "i_on":          begin i_on          = value; found[14] = 1; end
                "i_off":         begin i_off         = value; found[15] = 1; end
                "wake_tau":      begin wake_tau      = value; found[16] = 1; end
                default:         $fatal(1, "lnta: %s: unknown parameter %s", path, name);
            endcase
        end
        $fclose(handle);
        if (found != '1) $fatal(1, "lnta: %s lacks parameters (found %b)", path, found);

        if (gain_p <= 0 || gain_n <= 0 || f_high_pass_p <= 0 || f_high_pass_n <= 0 ||
            f_low_pass_p <= 0 || f_low_pass_n <= 0 ||
            r_in <= 0 || c_in < 0 || wake_tau <= 0 || noise_white < 0 ||
            noise_rise < 0 || delay_p < 0 || delay_n < 0 ||
            !finite(cubic) || !finite(quintic))
            $fatal(1, "lnta: %s holds a value out of range", path);
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    localparam real PI   = 3.141592653589793;
    localparam int  TAPS = 4096;

    real step;                  // s
    real input_last;            // V, rfin one step back
    real core_last;             // V, shaped input one step back
    real high_p, low_p;         // filter states of outp
    real high_n, low_n;         // filter states of outn
    real history_p [TAPS];      // filtered signals, for the delays
    real history_n [TAPS];
    int  head;
    real envelope;
    real enabled_at;            // s
    real white_sigma, rise_sigma, rise_last;
    int  seed;

    function automatic real nan();
        return $bitstoreal(64'h7ff8_0000_0000_0000);
    endfunction

    // Delayed sample of one output's line, linear between taps
    function automatic real delayed(input bit negative, input real delay);
        real taps;
        int  whole, newer, older;
        real part;
        taps  = delay / step;
        whole = $rtoi(taps);
        part  = taps - whole;
        if (whole + 1 >= TAPS) $fatal(1, "lnta: delay %g s exceeds the line", delay);
        newer = (head - whole + TAPS) % TAPS;
        older = (head - whole - 1 + TAPS) % TAPS;
        if (negative) return (1.0 - part) * history_n[newer] + part * history_n[older];
        return (1.0 - part) * history_p[newer] + part * history_p[older];
    endfunction

    // One bilinear step of s / (s + w_low) then 1 / (1 + s / w_high)
    task automatic band_pass(input real now, input real last, input real f_low, input real f_high,
                             inout real high, inout real low);
        real omega_low, omega_high, high_next;
        omega_low  = 2.0 * PI * f_low;
        omega_high = 2.0 * PI * f_high;
        high_next = ((2.0 - omega_low * step) * high + 2.0 * (now - last)) / (2.0 + omega_low * step);
        low = ((2.0 - omega_high * step) * low + omega_high * step * (high_next + high))
            / (2.0 + omega_high * step);
        high = high_next;
    endtask

    function automatic void clear();
        core_last = 0.0;
        high_p    = 0.0;
        low_p     = 0.0;
        high_n    = 0.0;
        low_n     = 0.0;
        rise_last = 0.0;
        foreach (history_p[index]) history_p[index] = 0.0;
        foreach (history_n[index]) history_n[index] = 0.0;
    endfunction

    function automatic void power_down();
        clear();
        outp = 0.0;
        outn = 0.0;
        idd  = i_off;
    endfunction

    function automatic void unknown_outputs();
        iin  = nan();
        outp = nan();
        outn = nan();
        idd  = nan();
    endfunction

    string path;
    initial begin
        path = PARAMS;
        void'($value$plusargs("lnta_params=%s", path));
        load(path);
        step = STEP_PS * 1e-12;
        seed = SEED;

        // White noise of one-sided density N over the sample band fs/2 has
        // variance N fs/2. The rising part is the derivative of a second
        // source, whose density grows as f^2 and reaches noise_rise at 1 GHz.
        white_sigma = noise_white * $sqrt(0.5 / step);
        rise_sigma  = noise_rise * $sqrt(0.5 / step) / (2.0 * PI * 1e9);
        power_down();
        input_last = 0.0;
        head = 0;
        envelope = 0.0;
        enabled_at = 0.0;
        iin = 0.0;
    end

    // ------------------------------------------------------------------------
    // Enable
    // ------------------------------------------------------------------------

    always @(en) begin
        if (en === 1'b1) enabled_at = $realtime * 1e-12;
        else if (en === 1'b0) power_down();
        else unknown_outputs();
    end

    // ------------------------------------------------------------------------
    // Signal path, one step at a time
    // ------------------------------------------------------------------------

    real input_now, square, shaped, rise, noise;

    always begin
        #(STEP_PS);

        // Input match, c_in alone in power-down
        input_now = rfin;
        iin = (en === 1'b1 ? input_now / r_in : 0.0)
            + c_in * (input_now - input_last) / step;

        // Outputs stay as the enable edge left them while en is low or
        // unknown. An unknown input while enabled gives unknown outputs for
        // that step alone, and the filter states keep their values.
        if (en !== 1'b1) begin
            if (en !== 1'b0) iin = nan();
        end else if (input_now != input_now) begin
            outp = nan();
            outn = nan();
            idd  = i_on;
        end else begin
            // Third- and fifth-order terms and input-referred noise
            noise = 0.0;
            if (NOISE) begin
                rise  = rise_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
                noise = white_sigma * $dist_normal(seed, 0, 1000000) / 1.0e6
                      + (rise - rise_last) / step;
                rise_last = rise;
            end
            square = input_now * input_now;
            shaped = input_now * (1.0 + square * (cubic + quintic * square)) + noise;

            // Each output's zero and pole
            band_pass(shaped, core_last, f_high_pass_p, f_low_pass_p, high_p, low_p);
            band_pass(shaped, core_last, f_high_pass_n, f_low_pass_n, high_n, low_n);
            core_last = shaped;

            head = (head + 1) % TAPS;
            history_p[head] = low_p;
            history_n[head] = low_n;

            // Wake-up settling
            envelope = 1.0 - $exp(-($realtime * 1e-12 - enabled_at) / wake_tau);

            outp =  envelope * gain_p * delayed(0, delay_p);
            outn = -envelope * gain_n * delayed(1, delay_n);
            idd  = i_on;
        end
        if (input_now == input_now) input_last = input_now;
    end

endmodule
