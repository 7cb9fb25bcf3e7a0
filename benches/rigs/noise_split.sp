* ============================================================================
* noise_split.sp  noise contributions of every device
* ============================================================================

.include ../fixtures/source.sp
.include static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}
VSIG   vsig 0  dc 0 ac 1
XSRC   rfin vsig  rf_source

.control
set num_threads=1
op

* Source resistor held at 290 K
let source_dtemp = 16.85 - @r.xsrc.rsource[temp]
alter @r.xsrc.rsource[dtemp] = source_dtemp

* One summary a point gives each device's own output density
noise v(bbi_p, bbi_n) vsig lin 3 200meg 900meg 1
setplot noise1
set filetype=ascii
write noise_split.raw
.endc
