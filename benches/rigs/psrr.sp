* ============================================================================
* psrr.sp  supply rejection to the differential output current
* ============================================================================

* Supply ripple is referred to the input through the transconductance at
* 500 MHz: the input voltage at rfin that gives the same differential
* current into the mixer as 1 V on vdd. The transconductance is taken as in
* the ac bench.

.include ../fixtures/source.sp
.include static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  dc {vdd} ac 0
VEN    en   0  {vdd}
VSIG   vsig 0  dc 0 ac 0
XSRC   rfin vsig  rf_source

.control
set num_threads=1

* Transconductance
alter vsig acmag = 1
ac lin 11 500meg 510meg
alter vsig acmag = 0
let gm_ms = 1000 * abs(i(vsense_p) - i(vsense_n)) / (2 * abs(v(rfin)))
let gm_500mhz_ms = gm_ms[0]
let gm_510mhz_ms = gm_ms[10]
print gm_500mhz_ms gm_510mhz_ms

* Supply ripple
alter vdd acmag = 1
ac dec 20 1meg 1g
alter vdd acmag = 0
let supply_ua = 1e6 * abs(i(vsense_p) - i(vsense_n))
let psrr = db(supply_ua / (2e3 * ac1.gm_500mhz_ms))
meas ac supply_1mhz_ua find supply_ua at = 1meg
meas ac supply_100mhz_ua find supply_ua at = 100meg
meas ac psrr_1mhz_db find psrr at = 1meg
meas ac psrr_100mhz_db find psrr at = 100meg
.endc
