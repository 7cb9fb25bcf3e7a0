* ============================================================================
* lnta_cubic.sp  stand-in with a known cubic transconductance
* ============================================================================

* Input 50 ohm. outp sources and outn sinks 25 mS times (v + c3 v^3) of the
* pin voltage v, with c3 = -4 / V^2.

.subckt lnta rfin outp outn en vdd vss
Rin    rfin  vss   50
Bp     vss   outp  i = 25m * (v(rfin) - 4 * v(rfin) * v(rfin) * v(rfin))
Bn     outn  vss   i = 25m * (v(rfin) - 4 * v(rfin) * v(rfin) * v(rfin))
.ends lnta
