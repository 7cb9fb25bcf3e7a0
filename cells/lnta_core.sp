* ============================================================================
* lnta_core.sp  noise-cancelling transconductor core
* ============================================================================

.subckt lnta_core rfin outp outn outp_i outn_i x vb_cg vb_n vcmfb_n vcmfb_p
+ ib_ls en vdd vss

* ----------------------------------------------------------------------------
* Common-gate input and sink
* ----------------------------------------------------------------------------

* The sink is a kit resistor rather than a MOS sink. It needs no saturation
* voltage, so the four-device stack fits at 1.08 V and 105 C, and its noise
* current (4kT / 450 ohm) is below a MOS sink's at the same drop. It shunts
* the input, so the match needs a little less from the CG.
*
* The CG gate is driven at RF from node n1d, the source of the MN1 cascode,
* which carries the inverted input amplified by the CS stage. The CG then
* needs about 40 percent of the current for the 50 ohm match, and every
* current of the p side (sink, MBCM, MP_T) scales down with it, which raises
* the outp_i resistance and lowers their noise.
XMN_CG1  x       vg_cg    rfin    vss     sg13_lv_nmos  w=48u   l=0.13u ng=16   $ 16 replica units, 0.72 mA; four instances average the L spread
XMN_CG2  x       vg_cg    rfin    vss     sg13_lv_nmos  w=48u   l=0.13u ng=16   $ unit 2 of 4
XMN_CG3  x       vg_cg    rfin    vss     sg13_lv_nmos  w=48u   l=0.13u ng=16   $ unit 3 of 4
XMN_CG4  x       vg_cg    rfin    vss     sg13_lv_nmos  w=48u   l=0.13u ng=16   $ unit 4 of 4
XR_SINK   rfin    vss      vss     rppd  w=1u   l=21u  m=16                       $ 16 bias replica resistors, 340 ohm

XR_GCG    vb_cg   vg_cg    vss     rppd  w=0.5u l=10u                           $ 5 kohm, isolates the bias line
XC_GCG    vg_cg   n1d      cap_cmim  w=58u l=58u                                $ 5 pF, couples the gate to n1d above 6.4 MHz

* ----------------------------------------------------------------------------
* Mirror-based current multiplier
* ----------------------------------------------------------------------------

* The seven units sit in their own n-well tied to outp_i. With the bulk at vdd
* the body effect of the mirror lowers the outp_i resistance by about 8 %.
* The mirror side runs at Vsd 0.95 V against 0.32 V on the diode side, and
* the short-channel output resistance lifts beta from 3.7 to about 4.5. The
* CS pair is sized against that value.
XMP_D1    x       mbg      outp_i  outp_i  sg13_lv_pmos  w=27u  l=0.13u ng=9    $ diode side, unit 1 of 2, wide for Vsd at 105 C
XMP_D2    x       mbg      outp_i  outp_i  sg13_lv_pmos  w=27u  l=0.13u ng=9    $ diode side, unit 2 of 2
XMP_M1    vss     mbg      outp_i  outp_i  sg13_lv_pmos  w=28.8u l=0.13u ng=8   $ mirror side, unit 1 of 5, beta 3.7
XMP_M2    vss     mbg      outp_i  outp_i  sg13_lv_pmos  w=28.8u l=0.13u ng=8   $ mirror side, unit 2 of 5
XMP_M3    vss     mbg      outp_i  outp_i  sg13_lv_pmos  w=28.8u l=0.13u ng=8   $ mirror side, unit 3 of 5
XMP_M4    vss     mbg      outp_i  outp_i  sg13_lv_pmos  w=28.8u l=0.13u ng=8   $ mirror side, unit 4 of 5
XMP_M5    vss     mbg      outp_i  outp_i  sg13_lv_pmos  w=28.8u l=0.13u ng=8   $ mirror side, unit 5 of 5

* Amplifier P holds x at vref_x, a little above the CG's saturation edge. The
* mirror gate sits V_ls below x, so the diode side keeps Vsd = Vsg - V_ls and
* outp_i follows x up by that amount. MP_T takes what is left of vdd.
XR_LS     x       mbg      vss     rppd  w=1u   l=75u                           $ 19.3 kohm, V_ls 0.28 V cold to 0.21 V hot
XC_LS     x       mbg      cap_cmim  w=45u l=45u                                $ 3.1 pF, half the bottom plate on mbg of 6 pF
XMN_LSD   ib_ls   ib_ls    vss     vss     sg13_lv_nmos  w=40u  l=3u    ng=4    $ level-shift current diode, long against DIBL
XMN_LSM   mbg     ib_ls    vss     vss     sg13_lv_nmos  w=40u  l=3u    ng=4    $ 1:1, weak inversion for 0.15 V at slow

* ----------------------------------------------------------------------------
* Top current source
* ----------------------------------------------------------------------------

* MP_T is drawn in 10 um fingers, the widest that keep every point of
* its diffusion within 20 um of the n-well tie (rule LU.a); its gate
* carries no signal. At L 0.2 um it keeps the Vdsat of 1320 um at 0.3 um
* with a quarter less drain capacitance on outp_i, which sets how much
* the p side lags behind the mixer's switches.
* The source resistor degenerates MP_T. Its drain noise current falls by
* (1 + gm R)^2, about 2.6 here, and its output resistance rises, for 52 mV.
XMP_T     outp_i  vg_t     tsrc    vdd     sg13_lv_pmos  w=1000u l=0.2u ng=100  $ 3.1 mA, wide for Vsd at 1.08 V and 105 C
XR_TS     vdd     tsrc     vss     rppd  w=40u  l=2.3u                          $ 15 ohm
XR_T      vcmfb_p vg_t     vss     rppd  w=0.5u l=9.5u                          $ 5 kohm
XC_T      vg_t    vdd      cap_cmim  w=75u l=75u                                $ 8.4 pF, also shunts the MP_T Cgd feedthrough

* ----------------------------------------------------------------------------
* Complementary common-source pair
* ----------------------------------------------------------------------------

* MN1C has its gate at vb_cg and its source drives the CG gate. Its noise
* cancels at the differential output like that of MN_CG. MN1 sees its own
* Vds in the cascoded vb_n replica, because at L 0.13 um DIBL otherwise
* moves the MN1 current by -33 to +6 % against the reference over corners.
* MN1C is as wide as MN1, so its lower Vgs keeps MN1 saturated with vb_cg
* only a Vgs above the low rfin level.
* Fingers are 6 um on MN1 and MP1 and 12 um on MN1C: about 1 ohm of gate
* resistance on MN1 across its 128 fingers, and half the extracted devices
* of 3 um fingers. The bias replicas use the same finger widths.
XMN1_1   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ 64 replica units, 3.6 mA; eight instances average the L spread
XMN1_2   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 2 of 8
XMN1_3   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 3 of 8
XMN1_4   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 4 of 8
XMN1_5   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 5 of 8
XMN1_6   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 6 of 8
XMN1_7   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 7 of 8
XMN1_8   n1d     vg_n1    vss     vss     sg13_lv_nmos  w=96u   l=0.13u ng=16   $ unit 8 of 8
XMN1C1   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ MN1 width, lifts n1d for MN1's Vds at slow
XMN1C2   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 2 of 8
XMN1C3   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 3 of 8
XMN1C4   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 4 of 8
XMN1C5   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 5 of 8
XMN1C6   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 6 of 8
XMN1C7   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 7 of 8
XMN1C8   outn_i  vg_cc    n1d     vss     sg13_lv_nmos  w=96u   l=0.13u ng=8    $ unit 8 of 8
XMP1_1   outn_i  vg_p1    vdd     vdd     sg13_lv_pmos  w=96u   l=0.13u ng=16   $ completes gm_cs, balances outn against outp
XMP1_2   outn_i  vg_p1    vdd     vdd     sg13_lv_pmos  w=96u   l=0.13u ng=16   $ unit 2 of 2

XR_GCC    vb_cg   vg_cc    vss     rppd  w=0.5u l=10u                           $ 5 kohm
XC_GCC    vg_cc   vss      cap_cmim  w=58u l=58u                                $ 5 pF, cascode gate grounded at RF

XC_CN     rfin    vg_n1    cap_cmim  w=68u l=68u                                $ 7 pF, 10x the MN1 gate with overlap
XR_BN     vb_n    vg_n1    vss     rppd  w=0.5u l=15u                           $ 7.7 kohm, gate pole near 2.7 MHz
XC_CP     rfin    vg_p1    cap_cmim  w=58u l=58u                                $ 5 pF
XR_BP     vcmfb_n vg_p1    vss     rppd  w=0.5u l=19u                           $ 10 kohm, gate pole near 3.1 MHz

* ----------------------------------------------------------------------------
* Output coupling
* ----------------------------------------------------------------------------

* outp_i has a lower output resistance than outn_i, so Con is made smaller to
* give both outputs the same load phase at 100 MHz, and XC_TRIM adds the lag
* of node x to outn_i near 1 GHz.
XC_OP     outp_i  outp     cap_cmim  w=75u l=75u m=8                            $ 68 pF, bottom plate on the mixer side
XC_ON     outn_i  outn     cap_cmim  w=75u l=75u m=6                            $ 50 pF, bottom plate on the mixer side
XC_TRIM   outn_i  vss      cap_cmim  w=40u l=40u                                $ 2.4 pF, matches the outp_i load phase

* ----------------------------------------------------------------------------
* Enable logic and precharge pulse
* ----------------------------------------------------------------------------

XMP_I1    en_b    en       vdd     vdd     sg13_lv_pmos  w=1u   l=0.13u ng=1
XMN_I1    en_b    en       vss     vss     sg13_lv_nmos  w=0.5u l=0.13u ng=1
XMP_I2    en_d    en_b     vdd     vdd     sg13_lv_pmos  w=1u   l=0.13u ng=1
XMN_I2    en_d    en_b     vss     vss     sg13_lv_nmos  w=0.5u l=0.13u ng=1

XR_DLY    en_d    dly      vss     rppd  w=0.5u l=96u                           $ 50 kohm
XC_DLY    dly     vss      cap_cmim  w=57u l=56u m=2                          $ 9.6 pF, pulse about 290 ns

* XC_DLY is emptied as en falls, so that the next enable edge gives a whole
* precharge pulse (292.6 ns after 200 ns of power-down at typical, 292.7 ns
* after the first edge); a power-down too short for the clamp to empty dly
* leaves it higher and the pulse shorter.
XMN_DLYC  dly     en_b     vss     vss     sg13_lv_nmos  w=2u   l=0.13u ng=1    $ dly below 0.3 V 16 ns after en falls at slow

XMP_I3    dly_b   dly      vdd     vdd     sg13_lv_pmos  w=1u   l=0.5u  ng=1    $ long to limit crowbar current on the slow edge
XMN_I3    dly_b   dly      vss     vss     sg13_lv_nmos  w=0.5u l=0.5u  ng=1

XMP_NA    pre_b   en       vdd     vdd     sg13_lv_pmos  w=1u   l=0.13u ng=1
XMP_NB    pre_b   dly_b    vdd     vdd     sg13_lv_pmos  w=1u   l=0.13u ng=1
XMN_NA    pre_b   en       nand    vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_NB    nand    dly_b    vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1

XMP_I4    pre     pre_b    vdd     vdd     sg13_lv_pmos  w=4u   l=0.13u ng=2
XMN_I4    pre     pre_b    vss     vss     sg13_lv_nmos  w=2u   l=0.13u ng=1

* ----------------------------------------------------------------------------
* Input precharge
* ----------------------------------------------------------------------------

* A scaled copy of the CG and its sink drives rfin toward the same operating
* point while the pulse is high, so the external DC block charges through a
* low resistance and is released within 15 mV of its final value. XR_SINK
* stays in place, because the copy sets the level and the sink matches it.
XMP_PSW   pf_d    pre_b    vdd     vdd     sg13_lv_pmos  w=120u l=0.13u ng=10   $ follower supply switch
XMN_PF    pf_d    vg_pf    pc      vss     sg13_lv_nmos  w=336u l=0.13u ng=56   $ 28 CG replicas, MN_CG density
XR_PS     pc      vss      vss     rppd  w=1u   l=21u  m=28                       $ 28 bias replica resistors
XMN_PSW   pc      pre      rfin    vss     sg13_lv_nmos  w=120u l=0.13u ng=10   $ series switch, about 20 ohm on

* The copy's gate has its own resistor from vb_cg. On vg_cg its 336 um gate
* loaded the common-gate gate drive from n1d.
XR_GPF    vb_cg   vg_pf    vss     rppd  w=0.5u l=10u                           $ 5 kohm, as XR_GCG

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------

XMN_PD1   vg_cg   en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_PD2   vg_pf   en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_PD3   vg_n1   en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_PD4   vg_cc   en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMP_PD1   vg_p1   en       vdd     vdd     sg13_lv_pmos  w=1u   l=0.13u ng=1
XMP_PD2   vg_t    en       vdd     vdd     sg13_lv_pmos  w=1u   l=0.13u ng=1

* Nodes that only off devices reach in power-down. Left to leakage, they
* made the power-down operating point fail gmin and source stepping.
XMN_PD5   x       en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_PD6   n1d     en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_PD7   outn_i  en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1
XMN_PD8   pf_d    en_b     vss     vss     sg13_lv_nmos  w=1u   l=0.13u ng=1

.ends lnta_core
