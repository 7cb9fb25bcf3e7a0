* ============================================================================
* lnta_supply.sp  stand-in with known transconductance and supply paths
* ============================================================================

* Input 50 ohm. outp sources 40 mS times v(rfin) and outn sinks as much, so
* Gm is 40 mS. Supply ripple reaches outp as 1 mS through a pole at 10 MHz
* and outn as 0.2 mS, both sourced, so the differential current per volt is
* 1 mS / (1 + j f / 10 MHz) - 0.2 mS.

.subckt lnta rfin outp outn en vdd vss
Rin      rfin   vss   50
Gp       vss    outp  rfin  vss   40m
Gn       outn   vss   rfin  vss   40m
Vlevel   level  vss   {vdd}
Gsupply  vss    pole  vdd   level 1m
Rpole    pole   vss   1k
Cpole    pole   vss   15.91549p
Gsp      vss    outp  pole  vss   1m
Gsn      vss    outn  vdd   level 0.2m
.ends lnta
