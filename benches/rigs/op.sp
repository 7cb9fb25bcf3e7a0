* ============================================================================
* op.sp  saturation margin of every core signal device
* ============================================================================

* Extraction renumbers the core's devices, so each margin is read from a
* probe: one unit of the device with mismatch off, biased through unity
* voltage copies of the core's own node voltages. The copies draw no
* current, and the probe sees exactly the real unit's terminal voltages.
* With mismatch the node voltages carry every block's draws, but a probe
* does not carry its unit's own threshold draw. The margin is PSP's vsat
* output, Vds - Vdsat, in mV.
*
* The bias block and the error amplifiers are schematic, so the devices
* that set their currents are read by name, each with its own draw.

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

* Core signal devices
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

* Reference and its mirrors
let bias_m1_mv      = 1000 * @n.xdut.xbias.xm1_1.nsg13_lv_nmos[vsat]
let bias_m2_mv      = 1000 * @n.xdut.xbias.xm2_1.nsg13_lv_nmos[vsat]
let bias_mc1_mv     = 1000 * @n.xdut.xbias.xmc1.nsg13_lv_nmos[vsat]
let bias_mc2_mv     = 1000 * @n.xdut.xbias.xmc2.nsg13_lv_nmos[vsat]
let bias_mp1_mv     = 1000 * @n.xdut.xbias.xmp1_1.nsg13_lv_pmos[vsat]
let bias_mp3_mv     = 1000 * @n.xdut.xbias.xmp3.nsg13_lv_pmos[vsat]
let bias_mp4_mv     = 1000 * @n.xdut.xbias.xmp4.nsg13_lv_pmos[vsat]
let bias_mp5_mv     = 1000 * @n.xdut.xbias.xmp5.nsg13_lv_pmos[vsat]
let bias_mp6_mv     = 1000 * @n.xdut.xbias.xmp6.nsg13_lv_pmos[vsat]
let bias_mcs1_mv    = 1000 * @n.xdut.xbias.xmcs1.nsg13_lv_nmos[vsat]
let bias_mcsc1_mv   = 1000 * @n.xdut.xbias.xmcsc1.nsg13_lv_nmos[vsat]
let bias_pass_mv    = 1000 * @n.xdut.xbias.xmppass.nsg13_lv_pmos[vsat]
let bias_ptat_mv    = 1000 * @n.xdut.xbias.xmpptat.nsg13_lv_pmos[vsat]
let bias_cs_mv      = 1000 * @n.xdut.xbias.xmpcs.nsg13_lv_pmos[vsat]
let bias_fm_mv      = 1000 * @n.xdut.xbias.xmfm.nsg13_lv_nmos[vsat]
let bias_cr_mv      = 1000 * @n.xdut.xbias.xmpcr.nsg13_lv_pmos[vsat]

* Error amplifiers: bias diode, tails, output current sources and mirrors
let amp_bd_mv       = 1000 * @n.xdut.xcmfb.xmbd.nsg13_lv_nmos[vsat]
let amp_n_tail_mv   = 1000 * @n.xdut.xcmfb.xmnta.nsg13_lv_nmos[vsat]
let amp_n_out_mv    = 1000 * @n.xdut.xcmfb.xmnoa.nsg13_lv_pmos[vsat]
let amp_n_casc_mv   = 1000 * @n.xdut.xcmfb.xmnc2.nsg13_lv_nmos[vsat]
let amp_n_mirror_mv = 1000 * @n.xdut.xcmfb.xmnm2.nsg13_lv_nmos[vsat]
let amp_p_tail_mv   = 1000 * @n.xdut.xcmfb.xmpta.nsg13_lv_nmos[vsat]
let amp_p_out_mv    = 1000 * @n.xdut.xcmfb.xmpoa.nsg13_lv_pmos[vsat]
let amp_p_casc_mv   = 1000 * @n.xdut.xcmfb.xmpc2.nsg13_lv_nmos[vsat]
let amp_p_mirror_mv = 1000 * @n.xdut.xcmfb.xmpm2.nsg13_lv_nmos[vsat]

let bias = vector(25)
let bias[0]  = bias_m1_mv
let bias[1]  = bias_m2_mv
let bias[2]  = bias_mc1_mv
let bias[3]  = bias_mc2_mv
let bias[4]  = bias_mp1_mv
let bias[5]  = bias_mp3_mv
let bias[6]  = bias_mp4_mv
let bias[7]  = bias_mp5_mv
let bias[8]  = bias_mp6_mv
let bias[9]  = bias_mcs1_mv
let bias[10] = bias_mcsc1_mv
let bias[11] = bias_pass_mv
let bias[12] = bias_ptat_mv
let bias[13] = amp_bd_mv
let bias[14] = amp_n_tail_mv
let bias[15] = amp_n_out_mv
let bias[16] = amp_n_casc_mv
let bias[17] = amp_n_mirror_mv
let bias[18] = amp_p_tail_mv
let bias[19] = amp_p_out_mv
let bias[20] = amp_p_casc_mv
let bias[21] = amp_p_mirror_mv
let bias[22] = bias_cs_mv
let bias[23] = bias_fm_mv
let bias[24] = bias_cr_mv
let bias_margin_mv = vecmin(bias)
print bias_m1_mv bias_m2_mv bias_mc1_mv bias_mc2_mv bias_mp1_mv bias_mp3_mv bias_mp4_mv bias_mp5_mv bias_mp6_mv bias_mcs1_mv bias_mcsc1_mv bias_pass_mv bias_ptat_mv bias_cs_mv bias_fm_mv bias_cr_mv
print amp_bd_mv amp_n_tail_mv amp_n_out_mv amp_n_casc_mv amp_n_mirror_mv amp_p_tail_mv amp_p_out_mv amp_p_casc_mv amp_p_mirror_mv bias_margin_mv
.endc
