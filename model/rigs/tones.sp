* ============================================================================
* tones.sp  two tones near 500 MHz for the third-order term
* ============================================================================

* The deck sets tone_volts (each tone at the source), first_hz, second_hz,
* ramp_s, step_s (the largest time step), start_s and stop_s.

.include ../../benches/fixtures/source.sp
.include ../../benches/rigs/static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}

* Tones ramped in from the operating point
BTONES  vsig  0  V = tone_volts * min(1, time / ramp_s)
+                  * (sin(2 * pi * first_hz * time) + sin(2 * pi * second_hz * time))
XSRC    rfin  vsig  rf_source

.tran {step_s} {stop_s} {start_s} {step_s}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfin vsense_p#branch vsense_n#branch
run
let input = v(rfin)
let output = i(vsense_p) - i(vsense_n)
wrdata tones.dat input output
.endc
