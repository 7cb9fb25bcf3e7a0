* ============================================================================
* lnta_ports.sp  stand-in with known pin impedances and reverse paths
* ============================================================================

* rfin is 50 ohm and 2 pF to a 0.35 V level. Each output is a resistor and
* a capacitor to the mixer's common mode, so no DC flows into the mixer:
* outp 2 kohm and 500 fF, outn 4 kohm and 1 pF. Reverse paths put 40 uS
* times v(outp) and 4 uS times v(outn) into rfin.

.subckt lnta rfin outp outn en vdd vss
Vlevel   level  vss   0.35
Rin      rfin   level 50
Cin      rfin   vss   2p
Vcm      cm     vss   {vdd / 4}
Rop      outp   cm    2k
Cop      outp   cm    500f
Ron      outn   cm    4k
Con      outn   cm    1p
Grev_p   vss    rfin  outp  cm  40u
Grev_n   vss    rfin  outn  cm  4u
.ends lnta
