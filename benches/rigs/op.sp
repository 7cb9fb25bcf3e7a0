* ============================================================================
* op.sp  saturation margin of every core signal device
* ============================================================================

* Extraction renumbers the core's devices, so each margin is read from a
* probe: one unit of the device with mismatch off, biased through unity
* voltage copies of the core's own node voltages. The copies draw no
* current, and the probe sees exactly the real unit's terminal voltages.
* The margin is PSP's vsat output, Vds - Vdsat, in mV.

.include ../fixtures/source.sp
.include static_load.sp

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en   0  {vdd}
VSIG   vsig 0  dc 0
XSRC   rfin vsig  rf_source

* ----------------------------------------------------------------------------
* Node copies
* ----------------------------------------------------------------------------

Ex       cx      0  xdut.x             0  1
Erfin    crfin   0  rfin               0  1
Eoutp    coutp   0  xdut.outp_i        0  1
Eoutn    coutn   0  xdut.outn_i        0  1
Eibls    cibls   0  xdut.ib_ls         0  1
Egcg     cgcg    0  xdut.xcore.vg_cg   0  1
Embg     cmbg    0  xdut.xcore.mbg     0  1
Egt      cgt     0  xdut.xcore.vg_t    0  1
Etsrc    ctsrc   0  xdut.xcore.tsrc    0  1
En1d     cn1d    0  xdut.xcore.n1d     0  1
Egn1     cgn1    0  xdut.xcore.vg_n1   0  1
Egcc     cgcc    0  xdut.xcore.vg_cc   0  1
Egp1     cgp1    0  xdut.xcore.vg_p1   0  1

* ----------------------------------------------------------------------------
* Probes, one unit of each device group
* ----------------------------------------------------------------------------

XPCG     cx      cgcg    crfin   0      sg13_lv_nmos  w=48u  l=0.13u ng=16   mm_ok=0
XPD      cx      cmbg    coutp   coutp  sg13_lv_pmos  w=27u  l=0.13u ng=9    mm_ok=0
XPM      0       cmbg    coutp   coutp  sg13_lv_pmos  w=28.8u l=0.13u ng=8    mm_ok=0
XPLS     cmbg    cibls   0       0      sg13_lv_nmos  w=40u  l=3u    ng=4    mm_ok=0
XPT      coutp   cgt     ctsrc   vdd    sg13_lv_pmos  w=1320u l=0.3u ng=132  mm_ok=0
XPN1     cn1d    cgn1    0       0      sg13_lv_nmos  w=96u  l=0.13u ng=16   mm_ok=0
XPN1C    coutn   cgcc    cn1d    0      sg13_lv_nmos  w=96u  l=0.13u ng=8    mm_ok=0
XPP1     coutn   cgp1    vdd     vdd    sg13_lv_pmos  w=96u  l=0.13u ng=16   mm_ok=0

.control
set num_threads=1
op
let margin_cg_mv      = 1000 * @n.xpcg.nsg13_lv_nmos[vsat]
let margin_d_mv       = 1000 * @n.xpd.nsg13_lv_pmos[vsat]
let margin_m_mv       = 1000 * @n.xpm.nsg13_lv_pmos[vsat]
let margin_shift_mv   = 1000 * @n.xpls.nsg13_lv_nmos[vsat]
let margin_top_mv     = 1000 * @n.xpt.nsg13_lv_pmos[vsat]
let margin_n1_mv      = 1000 * @n.xpn1.nsg13_lv_nmos[vsat]
let margin_cascode_mv = 1000 * @n.xpn1c.nsg13_lv_nmos[vsat]
let margin_p1_mv      = 1000 * @n.xpp1.nsg13_lv_pmos[vsat]
let margins = vector(8)
let margins[0] = margin_cg_mv
let margins[1] = margin_d_mv
let margins[2] = margin_m_mv
let margins[3] = margin_shift_mv
let margins[4] = margin_top_mv
let margins[5] = margin_n1_mv
let margins[6] = margin_cascode_mv
let margins[7] = margin_p1_mv
let sat_margin_mv = vecmin(margins)
print margin_cg_mv margin_d_mv margin_m_mv margin_shift_mv margin_top_mv margin_n1_mv margin_cascode_mv margin_p1_mv sat_margin_mv
.endc
