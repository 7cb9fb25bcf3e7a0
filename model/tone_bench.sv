// ============================================================================
// tone_bench.sv  model on one or two tones, samples to a file
// ============================================================================

`timescale 1ps / 1fs

module tone_bench;

    parameter real STEP_PS = 5.0;

    localparam real PI = 3.141592653589793;

    real  rfin, iin, outp, outn, idd;
    logic en;

    lnta #(.STEP_PS(STEP_PS), .NOISE(0)) dut (
        .rfin(rfin), .en(en), .iin(iin), .outp(outp), .outn(outn), .idd(idd)
    );

    // Run settings
    string out_path;
    real   amplitude, first_hz, second_hz, settle_ns, window_ns;
    int    handle;

    initial begin
        if (!$value$plusargs("out=%s", out_path))            $fatal(1, "tone_bench: no +out");
        if (!$value$plusargs("amplitude=%f", amplitude))     $fatal(1, "tone_bench: no +amplitude");
        if (!$value$plusargs("first_hz=%f", first_hz))       $fatal(1, "tone_bench: no +first_hz");
        if (!$value$plusargs("settle_ns=%f", settle_ns))     $fatal(1, "tone_bench: no +settle_ns");
        if (!$value$plusargs("window_ns=%f", window_ns))     $fatal(1, "tone_bench: no +window_ns");
        if (!$value$plusargs("second_hz=%f", second_hz)) second_hz = 0.0;

        handle = $fopen(out_path, "w");
        if (handle == 0) $fatal(1, "tone_bench: cannot write %s", out_path);
        $fdisplay(handle, "time input outp outn");

        en = 1'b1;
        #(settle_ns * 1e3);
        repeat ($rtoi(window_ns * 1e3 / STEP_PS) + 1) begin
            $fdisplay(handle, "%.6e %.9e %.9e %.9e", $realtime * 1e-12, rfin, outp, outn);
            #(STEP_PS);
        end
        $fclose(handle);
        $finish;
    end

    // Tones, sampled half a step away from the model's own samples
    initial begin
        rfin = 0.0;
        #(STEP_PS / 2);
        forever begin
            rfin = amplitude * $sin(2 * PI * first_hz * $realtime * 1e-12);
            if (second_hz > 0)
                rfin = rfin + amplitude * $sin(2 * PI * second_hz * $realtime * 1e-12);
            #(STEP_PS);
        end
    end

endmodule
