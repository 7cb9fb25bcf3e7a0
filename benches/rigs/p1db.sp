* ============================================================================
* p1db.sp  single 500 MHz tone for input compression
* ============================================================================

* amp is the tone's peak at the source, ahead of its 50 ohm; make
* characteristics sweeps it with --at. The mixer is held in phase 0.
* A large tone shifts the bias networks, and they recover over microseconds:
* at 0.25 V the gain fell 6 percent in the first 60 ns and was still rising
* 0.5 percent per 100 ns at 1.2 us on the schematic. The gain is read at the
* end of a 1.2 us run, and the post script reports what drift is left. The
* step is 40 ps (25 points a period) to hold the run to 30000 steps.

.include ../fixtures/source.sp
.include static_load.sp

.param amp=10m

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}
VSIG   vsig 0  dc 0 sin(0 {amp} 500meg)
XSRC   rfin vsig  rf_source

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vsense_p#branch vsense_n#branch rfin vsig
tran 40p 1.2u 0 40p
let output = i(vsense_p) - i(vsense_n)
let input = v(rfin)
let source = v(vsig)
wrdata compression.dat output input source
.endc
