* ============================================================================
* tones.sp  two tones near 500 MHz for the third-order term
* ============================================================================

.include ../../benches/fixtures/source.sp
.include ../../benches/rigs/static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}

* 480 and 520 MHz, 50 mV each at the source
VTONE1  tone   0     dc 0 sin(0 50m 480meg)
VTONE2  vsig   tone  dc 0 sin(0 50m 520meg)
XSRC    rfin   vsig  rf_source

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save rfin vsense_p#branch vsense_n#branch
tran 10p 80n 0 10p
let input = v(rfin)
let output = i(vsense_p) - i(vsense_n)
wrdata tones.dat input output
.endc
