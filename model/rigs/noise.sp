* ============================================================================
* noise.sp  input-referred noise for the model fit
* ============================================================================

.include ../../benches/fixtures/source.sp
.include ../../benches/rigs/static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}
VSIG   vsig 0  dc 0 ac 1
XSRC   rfin vsig  rf_source

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op

* Source resistor held at 290 K
let source_dtemp = 16.85 - @r.xsrc.rsource[temp]
alter @r.xsrc.rsource[dtemp] = source_dtemp

* Divider to the pin at the noise points
ac lin 15 200meg 900meg
let divider = abs(v(rfin) / v(vsig))

noise v(bbi_p, bbi_n) vsig lin 15 200meg 900meg
setplot noise1
let ratio = ac1.divider
let inoise = inoise_spectrum
wrdata noise.dat inoise ratio
.endc
