* ============================================================================
* lnta_cmfb.sp  output common-mode error amplifiers
* ============================================================================

.subckt lnta_cmfb x outn_i vref_n vref_x ibias vcmfb_n vcmfb_p en vdd vss

* ----------------------------------------------------------------------------
* Enable and preset pulse
* ----------------------------------------------------------------------------

XMEN1N  enb     en      vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum inverter
XMEN1P  enb     en      vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ minimum inverter
XMEN2N  enbuf   enb     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum inverter
XMEN2P  enbuf   enb     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ minimum inverter

* rppd keeps the pulse within 400 to 570 ns over corners, rhigh spread 2:1
XRDLY   enbuf   dly     vss  rppd      w=0.5u  l=317u                       $ 160 kohm
XCDLY   dly     vss          cap_cmim  w=51.6u l=51.6u                      $ 4 pF, 480 ns pulse
XMDLC   dly     enb     vss     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1    $ empties XCDLY when en falls, so a short sleep still presets

XMDL1N  dlyb    dly     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum inverter
XMDL1P  dlyb    dly     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ minimum inverter
XMDL2N  dlyd    dlyb    vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum inverter
XMDL2P  dlyd    dlyb    vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ minimum inverter

* preset is en and not dlyd
XMNORA  preset  enb     vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum
XMNORB  preset  dlyd    vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum
XMNORC  norm    enb     vdd     vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ series pair doubled
XMNORD  preset  dlyd    norm    vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ series pair doubled
XMPRIN  presetb preset  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1    $ minimum inverter
XMPRIP  presetb preset  vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ minimum inverter

* The replica sinks must stop a few ns after the preset switches open,
* otherwise the replica nodes rise first and kick vcmfb up by several mV.
XMPD1N  presetx preset  vss     vss  sg13_lv_nmos  w=0.5u  l=1u     ng=1    $ long L for delay
XMPD1P  presetx preset  vdd     vdd  sg13_lv_pmos  w=1u    l=1u     ng=1    $ long L for delay
XMPD2N  presetd presetx vss     vss  sg13_lv_nmos  w=0.5u  l=1u     ng=1    $ long L for delay
XMPD2P  presetd presetx vdd     vdd  sg13_lv_pmos  w=1u    l=1u     ng=1    $ long L for delay

* ----------------------------------------------------------------------------
* Bias mirror
* ----------------------------------------------------------------------------

* Self-biased low-voltage cascode. The reference diode XMBD and the replica
* sinks all run at about 0.2 V drain voltage, so the sink current does not
* follow the replica gate voltage across corners. The ibias pin sits near
* 0.75 V.
*
* Part of the drop is rhigh, whose value rises by about 45 percent at slow
* and falls by 35 percent at fast. With rppd alone XMBD kept 2 mV at slow,
* and a longer rppd took XMP6's headroom at ff and 1.08 V.
XRBC    ibias   ibh     vss  rppd      w=0.5u  l=50u                        $ 25 kohm
XRBCH   ibh     ibg     vss  rhigh     w=0.5u  l=6u                         $ 20 kohm, 28 kohm at slow
XMBC    ibg     ibias   ibm     vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2    $ same density as sink cascodes
XMBD    ibm     ibg     vss     vss  sg13_lv_nmos  w=10u   l=1u     ng=5    $ 10 uA in 2 um fingers
XMBOFF  ibias   enb     vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ power-down clamp

* sink cascode gates follow the ibias pin only during the preset
XMCSN   gcas    presetd ibias   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ small gate switch
XMCSP   gcas    presetx ibias   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ small gate switch
XMCSD   gcas    presetx vss     vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1    $ holds sinks off

* ----------------------------------------------------------------------------
* Amplifier N
* ----------------------------------------------------------------------------

* Both inputs are lifted a third of the way to vdd, so the NMOS pair keeps
* tail headroom at 1.08 V. The equal ratios cancel the shift.
XMDVS   dvs     enb     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ on resistance << divider
XRSN1   dvs     sns1    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRSN2   sns1    snsn    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRSN3   snsn    outn_i  vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XMDVR   dvr     enb     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ matches XMDVS
XRRN1   dvr     rfn1    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRRN2   rfn1    refn    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRRN3   refn    vref_n  vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit

XMNPA   lan     snsn    tan     vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2    $ weak inversion, low Vgs at slow
XMNPB   lbn     refn    tbn     vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2    $ weak inversion, low Vgs at slow
XMNTA   tan     ibg     vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1    $ 2.4 uA, one unit finger
XMNTB   tbn     ibg     vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1    $ 2.4 uA, one unit finger
XRDGN   tan     tbn     vss  rhigh     w=0.5u  l=57u                        $ 170 kohm, sets Gm near 5 uS

XMNLA   lan     lan     vdd     vdd  sg13_lv_pmos  w=20u   l=1u     ng=2    $ low Vsg, long L for ro
XMNLB   lbn     lbn     vdd     vdd  sg13_lv_pmos  w=20u   l=1u     ng=2    $ low Vsg, long L for ro
XMNOA   vcmfb_n lan     vdd     vdd  sg13_lv_pmos  w=10u   l=1u     ng=1    $ half the side current
XMNOB   mgn     lbn     vdd     vdd  sg13_lv_pmos  w=10u   l=1u     ng=1    $ half the side current

* The mirror's bottom devices are 2 um long. At 8 um their Vdsat when hot
* left XMNC2 48 mV into triode at ss, 1.08 V and 105 C.
XMNC1   mgn     mgn     msn1    vss  sg13_lv_nmos  w=48u   l=0.5u   ng=6    $ wide, low Vgs cascode
XMNM1   msn1    mgn     vss     vss  sg13_lv_nmos  w=1u    l=2u     ng=1    $ one 1 um finger, high Vgs, low Vdsat hot
XMNC2   vcmfb_n mgn     msn2    vss  sg13_lv_nmos  w=48u   l=0.5u   ng=6    $ wide, low Vgs cascode
XMNM2   msn2    mgn     vss     vss  sg13_lv_nmos  w=1u    l=2u     ng=1    $ one 1 um finger, high Vgs, low Vdsat hot

XCCN    vdd     vcmfb_n      cap_cmim  w=31.6u l=31.6u                      $ 1.5 pF plus C_c sets UGF
XMNUP   vcmfb_n en      vdd     vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ power-down pull-up

* ----------------------------------------------------------------------------
* Amplifier P
* ----------------------------------------------------------------------------

* Amplifier P senses x against vref_x, both lifted a third of the way to
* vdd as in amplifier N.
XMDPS   dps     enb     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ on resistance << divider
XRSP1   dps     ssp1    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRSP2   ssp1    snsp    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRSP3   snsp    x       vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XMDPR   dpr     enb     vdd     vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1    $ matches XMDPS
XRRP1   dpr     rfp1    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRRP2   rfp1    refp    vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit
XRRP3   refp    vref_x  vss  rhigh     w=0.5u  l=100u                       $ 300 kohm unit

XMPPA   lap     snsp    tap     vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2    $ weak inversion, low Vgs at slow
XMPPB   lbp     refp    tbp     vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2    $ weak inversion, low Vgs at slow
XMPTA   tap     ibg     vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1    $ 2.4 uA, one unit finger
XMPTB   tbp     ibg     vss     vss  sg13_lv_nmos  w=2u    l=1u     ng=1    $ 2.4 uA, one unit finger
XRDGP   tap     tbp     vss  rhigh     w=0.5u  l=12u                        $ 36 kohm, sets Gm near 12 uS

XMPLA   lap     lap     vdd     vdd  sg13_lv_pmos  w=20u   l=1u     ng=2    $ low Vsg, long L for ro
XMPLB   lbp     lbp     vdd     vdd  sg13_lv_pmos  w=20u   l=1u     ng=2    $ low Vsg, long L for ro
XMPOA   vcmfb_p lap     vdd     vdd  sg13_lv_pmos  w=10u   l=1u     ng=1    $ half the side current
XMPOB   mgp     lbp     vdd     vdd  sg13_lv_pmos  w=10u   l=1u     ng=1    $ half the side current

XMPC1   mgp     mgp     msp1    vss  sg13_lv_nmos  w=48u   l=0.5u   ng=6    $ wide, low Vgs cascode
XMPM1   msp1    mgp     vss     vss  sg13_lv_nmos  w=1u    l=8u     ng=1    $ narrow and long, high Vgs
XMPC2   vcmfb_p mgp     msp2    vss  sg13_lv_nmos  w=48u   l=0.5u   ng=6    $ wide, low Vgs cascode
XMPM2   msp2    mgp     vss     vss  sg13_lv_nmos  w=1u    l=8u     ng=1    $ narrow and long, high Vgs

XCCP    vdd     vcmfb_p      cap_cmim  w=25.8u l=25.8u                      $ 1 pF plus C_t sets UGF
XMPUP   vcmfb_p en      vdd     vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1    $ power-down pull-up

* ----------------------------------------------------------------------------
* Preset replicas and switches
* ----------------------------------------------------------------------------

* Replica fingers match the core devices (6 um at L 0.13 for MP1, 10 um
* at L 0.3 for MP_T). The sink widths were trimmed so that the replica
* gate lies within 10 mV of the settled vcmfb at every corner, before
* MP_T went to 0.2 um, which moved the settled vcmfb_p by -17 to +2 mV.
* The replica runs at a larger Vsd than MP1 at slow and a smaller one at
* fast, which tilts the n side from +9 mV at slow to -7 mV at fast.
XMRN    rpn     rpn     vdd     vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=1    $ 1 of 32 MP1 fingers
XMRNS   rpn     gcas    rsn     vss  sg13_lv_nmos  w=32u   l=0.13u  ng=16   $ XMBC density
XMRNM   rsn     ibg     vss     vss  sg13_lv_nmos  w=80u   l=1u     ng=40   $ 80 uA, MP1 finger current
XMGNN   vcmfb_n preset  rpn     vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2    $ about 1 kohm on
XMGNP   vcmfb_n presetb rpn     vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2    $ same W, charge cancels

XMRP    rpp     rpp     vdd     vdd  sg13_lv_pmos  w=20u   l=0.3u   ng=2    $ 2 MP_T fingers, fast on C_T
XMRPS   rpp     gcas    rsp     vss  sg13_lv_nmos  w=28u   l=0.13u  ng=14   $ XMBC density
XMRPM   rsp     ibg     vss     vss  sg13_lv_nmos  w=72u   l=1u     ng=36   $ 72 uA, MP_T finger current
XMGPN   vcmfb_p preset  rpp     vss  sg13_lv_nmos  w=10u   l=0.13u  ng=2    $ about 1 kohm on
XMGPP   vcmfb_p presetb rpp     vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=2    $ same W, charge cancels

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------

XCP1    vcmfb_n vss  cparasitic  c=50f
XCP2    vcmfb_p vss  cparasitic  c=50f
XCP3    snsn    vss  cparasitic  c=10f
XCP4    refn    vss  cparasitic  c=10f
XCP5    ibias   vss  cparasitic  c=20f

.ends lnta_cmfb
