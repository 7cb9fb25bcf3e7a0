* ============================================================================
* wake.sp  gain settling after enable from power-down
* ============================================================================

* The deck sets sleep_at_s, sleep_s and stop_s. en first rises at 100 ns,
* falls at sleep_at_s and rises again sleep_s later. A sleep_at_s past
* stop_s gives a single rising edge.

.include ../fixtures/source.sp
.include static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}

* Enable driver, 100 ps edges
VEN    en_drive  0  pwl(0 0 100n 0 100.1n {vdd} {sleep_at_s} {vdd} {sleep_at_s + 100p} 0
+                       {sleep_at_s + sleep_s} 0 {sleep_at_s + sleep_s + 100p} {vdd})
Ren    en_drive  en  100

* 200 MHz tone, 10 mV at the source
VSIG   vsig 0  dc 0 sin(0 10m 200meg)
XSRC   rfin vsig  rf_source

* DC block discharged at the start
.ic v(rfin)=0 v(xsrc.node)=0

.options method=gear reltol=1e-4
.tran 100p {stop_s} 0 100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save en vsense_p#branch vsense_n#branch
run
let enable = v(en)
let output = i(vsense_p) - i(vsense_n)
wrdata wake.dat enable output
.endc
