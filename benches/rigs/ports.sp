* ============================================================================
* ports.sp  pin impedances and reverse isolation
* ============================================================================

* Each output is driven by a test current at its pin with the mixer still
* connected. The current into the macro is the test current less what the
* sense source passes on to the mixer, so the impedance is the macro's own,
* with the other output loaded as in the static benches. Reverse isolation
* is the voltage across the antenna source's 50 ohm per volt at the driven
* pin, which does not depend on how the pin is driven.

.include ../fixtures/source.sp
.include static_load.sp

XDUT     rfin outp outn en vdd 0  lnta
VDD      vdd  0  {vdd}
VEN      en   0  {vdd}
VSIG     vsig 0  dc 0 ac 0
XSRC     rfin vsig  rf_source
Itest_p  0    outp  dc 0 ac 0
Itest_n  0    outn  dc 0 ac 0

.control
set num_threads=1

* Input level
op
let rfin_dc_v = v(rfin)
print rfin_dc_v

* Input admittance at the pin
alter vsig acmag = 1
ac lin 91 100meg 1g
alter vsig acmag = 0
let y = (v(vsig) - v(xsrc.node)) / 50 / v(rfin)
let r = 1 / real(y)
let c_ff = 1e15 * imag(y) / (2 * pi * real(frequency))
meas ac rfin_r_100mhz_ohm find r at = 100meg
meas ac rfin_r_500mhz_ohm find r at = 500meg
meas ac rfin_r_1ghz_ohm find r at = 1g
meas ac rfin_c_100mhz_ff find c_ff at = 100meg
meas ac rfin_c_500mhz_ff find c_ff at = 500meg
meas ac rfin_c_1ghz_ff find c_ff at = 1g

* outp
alter itest_p acmag = 1
ac lin 91 100meg 1g
alter itest_p acmag = 0
let z = v(outp) / (1 - i(vsense_p))
let zmag = mag(z)
let r = 1 / real(1 / z)
let c_ff = 1e15 * imag(1 / z) / (2 * pi * real(frequency))
let isolation = db(v(xsrc.node) / v(outp))
meas ac outp_z_100mhz_ohm find zmag at = 100meg
meas ac outp_z_500mhz_ohm find zmag at = 500meg
meas ac outp_z_1ghz_ohm find zmag at = 1g
meas ac outp_r_100mhz_ohm find r at = 100meg
meas ac outp_r_500mhz_ohm find r at = 500meg
meas ac outp_r_1ghz_ohm find r at = 1g
meas ac outp_c_100mhz_ff find c_ff at = 100meg
meas ac outp_c_500mhz_ff find c_ff at = 500meg
meas ac outp_c_1ghz_ff find c_ff at = 1g
let isolation_p_db = vecmax(isolation)
print isolation_p_db

* outn
alter itest_n acmag = 1
ac lin 91 100meg 1g
alter itest_n acmag = 0
let z = v(outn) / (1 - i(vsense_n))
let zmag = mag(z)
let r = 1 / real(1 / z)
let c_ff = 1e15 * imag(1 / z) / (2 * pi * real(frequency))
let isolation = db(v(xsrc.node) / v(outn))
meas ac outn_z_100mhz_ohm find zmag at = 100meg
meas ac outn_z_500mhz_ohm find zmag at = 500meg
meas ac outn_z_1ghz_ohm find zmag at = 1g
meas ac outn_r_100mhz_ohm find r at = 100meg
meas ac outn_r_500mhz_ohm find r at = 500meg
meas ac outn_r_1ghz_ohm find r at = 1g
meas ac outn_c_100mhz_ff find c_ff at = 100meg
meas ac outn_c_500mhz_ff find c_ff at = 500meg
meas ac outn_c_1ghz_ff find c_ff at = 1g
let isolation_n_db = vecmax(isolation)
print isolation_n_db
.endc
