* ============================================================================
* ac.sp  transfer, match and supply current for the model fit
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
let supply_ma = -i(vdd) * 1000
print supply_ma

* Whole band, then the points of the comparison and of the intermodulation
ac dec 40 100meg 1g
let gp_re = real(i(vsense_p) / v(rfin))
let gp_im = imag(i(vsense_p) / v(rfin))
let gn_re = real(i(vsense_n) / v(rfin))
let gn_im = imag(i(vsense_n) / v(rfin))
let zin = v(xsrc.node) * 50 / (v(vsig) - v(xsrc.node))
let zin_re = real(zin)
let zin_im = imag(zin)
let ratio = abs(v(rfin) / v(vsig))
wrdata ac.dat gp_re gp_im gn_re gn_im zin_re zin_im ratio

ac lin 13 440meg 560meg
let gp_re = real(i(vsense_p) / v(rfin))
let gp_im = imag(i(vsense_p) / v(rfin))
let gn_re = real(i(vsense_n) / v(rfin))
let gn_im = imag(i(vsense_n) / v(rfin))
let ratio = abs(v(rfin) / v(vsig))
wrdata points.dat gp_re gp_im gn_re gn_im ratio
.endc
