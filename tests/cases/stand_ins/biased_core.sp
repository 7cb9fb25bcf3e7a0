* ============================================================================
* biased_core.sp  core whose nodes sit at voltages set by the deck
* ============================================================================

* Every node that the operating-point bench reads is held by a source at a
* parameter of the deck, so each probe's bias is known exactly.

.subckt lnta rfin outp outn en vdd vss
XCORE  rfin outp outn outp_i outn_i x ib_ls vdd vss  lnta_core
XBIAS  vdd vss  lnta_bias
XCMFB  vdd vss  lnta_cmfb
.ends lnta

.include biased_bias.sp

.subckt lnta_core rfin outp outn outp_i outn_i x ib_ls vdd vss
Vx      x       vss  {v_x}
Voutp   outp_i  vss  {v_outp}
Voutn   outn_i  vss  {v_outn}
Vibls   ib_ls   vss  {v_ibls}
Vgcg    vg_cg   vss  {v_gcg}
Vmbg    mbg     vss  {v_mbg}
Vgt     vg_t    vss  {v_gt}
Vtsrc   tsrc    vss  {vdd}
Vn1d    n1d     vss  {v_n1d}
Vgn1    vg_n1   vss  {v_gn1}
Vgcc    vg_cc   vss  {v_gcc}
Vgp1    vg_p1   vss  {v_gp1}
Rin     rfin    vss  1k
Rop     outp    vss  1k
Ron     outn    vss  1k
.ends lnta_core
