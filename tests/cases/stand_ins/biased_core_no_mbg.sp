* ============================================================================
* biased_core_no_mbg.sp  biased core without the mirror gate node
* ============================================================================

.subckt lnta rfin outp outn en vdd vss
XCORE  rfin outp outn outp_i outn_i x ib_ls vdd vss  lnta_core
XBIAS  vdd vss  lnta_bias
XCMFB  vdd vss  lnta_cmfb
.ends lnta

.include biased_bias.sp

.subckt lnta_core rfin outp outn outp_i outn_i x ib_ls vdd vss
Vx      x       vss  0.45
Voutp   outp_i  vss  0.8
Voutn   outn_i  vss  0.6
Vibls   ib_ls   vss  0.4
Vgcg    vg_cg   vss  0.75
Vgt     vg_t    vss  0.6
Vtsrc   tsrc    vss  1.2
Vn1d    n1d     vss  0.2
Vgn1    vg_n1   vss  0.45
Vgcc    vg_cc   vss  0.75
Vgp1    vg_p1   vss  0.55
Rin     rfin    vss  1k
Rop     outp    vss  1k
Ron     outn    vss  1k
.ends lnta_core
