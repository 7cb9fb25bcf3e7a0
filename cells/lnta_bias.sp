* ============================================================================
* lnta_bias.sp  constant-gm reference and bias generator
* ============================================================================

.subckt lnta_bias en vb_cg vb_n vref_n vref_x ibias ib_ls vdd vss

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
XINVP          en_b       en         vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1   $ logic only
XINVN          en_b       en         vss        vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ logic only

* ----------------------------------------------------------------------------
* Constant-gm beta multiplier
* ----------------------------------------------------------------------------
* The cascodes hold M1 and M2 at about the same Vds (near the rfin level),
* because DIBL at L = 0.13 um otherwise makes the current follow vdd.
* M1, M2 and their loads are unit instances, because the kit draws one
* length error per instance and I R across XRDEG is only 65 mV. As four
* devices the reference current spread by 7.8 percent (sigma).
XMP1_1         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ 1.25 uA/um, long L for mirror accuracy, 9 units
XMP1_2         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 2 of 9
XMP1_3         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 3 of 9
XMP1_4         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 4 of 9
XMP1_5         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 5 of 9
XMP1_6         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 6 of 9
XMP1_7         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 7 of 9
XMP1_8         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 8 of 9
XMP1_9         ngate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 9 of 9
XMC1           ngate      casref     mid1       vss  sg13_lv_nmos  w=48u   l=0.13u  ng=16 $ four M1 units, low Vdsat for the window at fast
XM1_1          mid1       ngate      vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ gm device, one MN_CG finger a unit, 4 units
XM1_2          mid1       ngate      vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 2 of 4
XM1_3          mid1       ngate      vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 3 of 4
XM1_4          mid1       ngate      vss        vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 4 of 4
XMP2_1         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ matches XMP1
XMP2_2         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 2 of 9
XMP2_3         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 3 of 9
XMP2_4         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 4 of 9
XMP2_5         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 5 of 9
XMP2_6         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 6 of 9
XMP2_7         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 7 of 9
XMP2_8         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 8 of 9
XMP2_9         pgate      pgate      vdd        vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  $ unit 9 of 9
XMC2           pgate      casref     mid2       vss  sg13_lv_nmos  w=288u  l=0.13u  ng=96 $ 6x XMC1, M2 drain 10 mV above M1, I_ref as before
XM2_1          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ K = 4, 16 units
XM2_2          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 2 of 16
XM2_3          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 3 of 16
XM2_4          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 4 of 16
XM2_5          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 5 of 16
XM2_6          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 6 of 16
XM2_7          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 7 of 16
XM2_8          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 8 of 16
XM2_9          mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 9 of 16
XM2_10         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 10 of 16
XM2_11         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 11 of 16
XM2_12         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 12 of 16
XM2_13         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 13 of 16
XM2_14         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 14 of 16
XM2_15         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 15 of 16
XM2_16         mid2       ngate      degen      vss  sg13_lv_nmos  w=3u    l=0.13u  ng=1  $ unit 16 of 16
XRDEG          degen      vss        vss             rppd          w=2u    l=10.8u          $ 1.53 kohm sets 45 uA at typical

* ----------------------------------------------------------------------------
* Reference cascode bias
* ----------------------------------------------------------------------------

* casref is a low-voltage cascode bias. Eight short devices in series act as
* one diode of 2.4 um by 1.04 um, whose Vgs exceeds the cascodes' by about
* a Vdsat, so mid1 follows M1's own Vdsat over process and temperature. At
* fast M1 and XMC1 share only about 60 mV of headroom between them.
*
* The stack is fed with a copy of the level-shift resistor current, not
* from pgate. A pgate leg puts casref inside the beta multiplier's loop, and
* ngspice's gmin and source stepping then failed in 22 to 30 of 30 mismatch
* samples at slow. The resistor current is |Vgs| of XMPSENSE over XRREF,
* nearly full as soon as any reference current flows, and it does not
* follow vdd. The copy is folded through two mirrors, because at slow
* casref lies above shift_top.
XRCS           vdd        shift_copy vss             rppd          w=1u    l=115u           $ matches XRREF
XMPCS          fold       pass_gate  shift_copy vdd  sg13_lv_pmos  w=20u   l=0.5u   ng=4   $ matches XMPPASS, 7 to 13 uA
XMFD           fold       fold       vss        vss  sg13_lv_nmos  w=8u    l=4u     ng=4   $ long L, the fold ratio holds over vdd
XMFM           pcas       fold       vss        vss  sg13_lv_nmos  w=8u    l=4u     ng=4   $ matches XMFD
XMFP           pcas       pcas       vdd        vdd  sg13_lv_pmos  w=16u   l=4u     ng=4   $ long L, wide for headroom at slow
XMPCR          casref     pcas       vdd        vdd  sg13_lv_pmos  w=16u   l=4u     ng=4   $ matches XMFP
XMCR1          casref     casref     cr1        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ short L tracks XMC1's threshold
XMCR2          cr1        casref     cr2        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 2 of 8
XMCR3          cr2        casref     cr3        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 3 of 8
XMCR4          cr3        casref     cr4        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 4 of 8
XMCR5          cr4        casref     cr5        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 5 of 8
XMCR6          cr5        casref     cr6        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 6 of 8
XMCR7          cr6        casref     cr7        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 7 of 8
XMCR8          cr7        casref     vss        vss  sg13_lv_nmos  w=2.4u  l=0.13u  ng=1   $ unit 8 of 8

* A mirrored copy of the vb_cg branch drives the start-up sense and the vb_n
* replica's cascodes, neither of which loads it. It is up only while the
* reference runs. With those cascodes on vb_cg itself, the core's gate
* filters on that line sat inside the reference loop.
XMP4           cascode    pgate      vdd        vdd  sg13_lv_pmos  w=36u   l=1u     ng=9   $ I_ref
XMCCOPY        cascode    cascode    rfin_copy  vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4   $ matches XMCG
XRRCOPY        rfin_copy  vss        vss             rppd          w=1u    l=21u            $ matches XRRFIN

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------

* The sense watches the cascode line and casref in series, not the reference
* gate. From the zero state the reference gate can float up while the
* cascodes are still off, and a sense on the gate then reads that dead state
* as running. casref only comes up once the level-shift loop runs, so
* XSTART_CAS lifts it while start is high. Without these two, ngate ran up
* to vdd for a few nanoseconds after start fell, and wake-up at slow took
* 850 ns.
XSTART_PULLUP  start      en_b       vdd        vdd  sg13_lv_pmos  w=0.15u l=5u     ng=1   $ weak, about 1 uA while running
XSTART_SENSE   start      cascode    sense_mid  vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ overrides the pull-up once both lines are up
XSTART_INJECT  pgate      start      vss        vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1   $ pulls the PMOS gates down
XSTART_CAS     vdd        start      casref     vss  sg13_lv_nmos  w=1u    l=0.5u   ng=1   $ follower, casref to about 0.5 V, off while running
XSTART_SENSEC  sense_mid  casref     vss        vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ matches XSTART_SENSE
XSTART_CLEAR   start      en_b       vss        vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ holds start low in power-down

* ----------------------------------------------------------------------------
* Common-gate gate bias
* ----------------------------------------------------------------------------
XMP3           vb_cg      pgate      vdd        vdd  sg13_lv_pmos  w=144u  l=1u     ng=36  $ 4 I_ref
* Four units drive vb_cg. With one, vb_cg took about 450 ns at slow to
* charge the core's gate filters, and the precharge copy, whose gate
* follows vb_cg, left rfin about 50 mV low.
XMCG1          vb_cg      vb_cg      rfin_rep   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4   $ one MN_CG unit each, 4 I_ref
XMCG2          vb_cg      vb_cg      rfin_rep   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4   $ unit 2 of 4
XMCG3          vb_cg      vb_cg      rfin_rep   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4   $ unit 3 of 4
XMCG4          vb_cg      vb_cg      rfin_rep   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=4   $ unit 4 of 4
XRRFIN         rfin_rep   vss        vss             rppd          w=1u    l=21u    m=4      $ 4 x 5.4 kohm, rfin level 0.23 V; the core sink is 16 of these


* ----------------------------------------------------------------------------
* CS gate bias
* ----------------------------------------------------------------------------
* The cascode copies MN1C at the core's density, so XMCS sits at the MN1
* drain voltage instead of its own Vgs. Eight separate units average the
* replica's threshold and length spread, which sets MN1's current. The
* cascode gates sit on the cascode line, which settles with the reference,
* because on vb_cg they stayed off while vb_cg charged the core's gate
* filters, and vb_n overshot.
*
* The cascodes' drains sit on vb_top, which XMAUX's current in XRLIFT holds
* 0.13 to 0.18 V above vb_n. At fast vb_n lies below n1d plus the cascode's
* Vdsat. With the drains on vb_n the cascodes were in triode there, and a
* cascode gate low enough to saturate them puts the replica about 100 mV
* below MN1's Vds, which raised MN1's current at fast by 10 percent.
* XCLIFT bypasses XRLIFT, so that the replica loop keeps one dominant pole.
XMP5           vb_top     pgate      vdd        vdd  sg13_lv_pmos  w=376u  l=1u     ng=94  $ 94/9 I_ref, MN1 keeps its current at typical and slow
XRLIFT         vb_top     vb_n       vss             rppd          w=1u    l=70u            $ 18 kohm
XCLIFT         vb_top     vb_n            cap_cmim      w=25.8u l=25.8u                   $ 1 pF
XMAUX          vb_n       vb_n       vss        vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ 6.5 to 11 uA, 2 percent of the replica
XMCSC1         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ MN1C fingers, 12 um, at its density
XMCSC2         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 2 of 8
XMCSC3         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 3 of 8
XMCSC4         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 4 of 8
XMCSC5         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 5 of 8
XMCSC6         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 6 of 8
XMCSC7         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 7 of 8
XMCSC8         vb_top     cascode    mid_n      vss  sg13_lv_nmos  w=12u   l=0.13u  ng=1   $ unit 8 of 8
XMCS1          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ MN1 fingers, 6 um, at the MN1 Vds
XMCS2          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 2 of 8
XMCS3          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 3 of 8
XMCS4          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 4 of 8
XMCS5          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 5 of 8
XMCS6          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 6 of 8
XMCS7          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 7 of 8
XMCS8          mid_n      vb_n       vss        vss  sg13_lv_nmos  w=12u   l=0.13u  ng=2   $ unit 8 of 8

* ----------------------------------------------------------------------------
* Error amplifier bias current
* ----------------------------------------------------------------------------
XMP6           ibias      pgate      vdd        vdd  sg13_lv_pmos  w=8u    l=1u     ng=2   $ 2/9 of I_ref

* ----------------------------------------------------------------------------
* Level shift current
* ----------------------------------------------------------------------------
* XMPSENSE runs far below threshold, so its Vsg sits a PTAT margin under
* |Vth_p|. The loop forces that Vsg across XRREF and sends the resistor
* current out through XMPPASS unchanged.
XRREF          vdd        shift_top  vss             rppd          w=1u    l=115u           $ 29.6 kohm, R_ls uses the same geometry
XMPSENSE       pass_gate  shift_top  vdd        vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=4   $ about 0.07 uA/um, L as MP_D
XMNSENSE       pass_gate  ngate      vss        vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1   $ about 1.4 uA, value is not critical
XMPPASS        ib_ls      pass_gate  shift_top  vdd  sg13_lv_pmos  w=20u   l=0.5u   ng=4   $ wide and low Vth for headroom at slow
XMPPTAT        ib_ls      pgate      vdd        vdd  sg13_lv_pmos  w=3u    l=1u     ng=1   $ I_ref / 12, flattens V_ls over temperature

* ----------------------------------------------------------------------------
* Common-gate drain setpoint
* ----------------------------------------------------------------------------
* vref_x sits a fraction of the replica's Vgs above its source, so node x
* keeps the common-gate device saturated from rfin up rather than from vdd
* down. Amplifier P's reference divider feeds about 0.7 uA into this node,
* which lifts vref_x by about 90 mV, and the ratio allows for it.
XRXTOP         vb_cg      vref_x     vss             rhigh         w=0.5u  l=140u           $ 380 kohm
XRXBOT         vref_x     rfin_rep   vss             rhigh         w=0.5u  l=60u            $ 160 kohm

* ----------------------------------------------------------------------------
* NMOS output setpoint
* ----------------------------------------------------------------------------
XRTOP          vdd        vref_n     vss             rhigh         w=0.5u  l=37u            $ 100 kohm
XRBOTTOM       vref_n     foot       vss             rhigh         w=0.5u  l=37u            $ matches XRTOP
XMNDIV         foot       en         vss        vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1   $ 0.3 kohm on, 0.3 percent error

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
XOFF_PGATE     pgate      en         vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1
XOFF_NGATE     ngate      en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_VBN       vb_n       en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_VBCG      vb_cg      en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CASCODE   cascode    en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CASREF    casref     en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
* The casref stack's inner nodes lie between off devices in power-down.
* Left to leakage, they made the power-down operating point at slow fail
* gmin and source stepping.
XOFF_CR1       cr1        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CR2       cr2        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CR3       cr3        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CR4       cr4        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CR5       cr5        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CR6       cr6        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_CR7       cr7        en_b       vss        vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1
XOFF_PASS      pass_gate  en         vdd        vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XCP1           pgate      vss  cparasitic  c=20f
XCP2           ngate      vss  cparasitic  c=20f
XCP3           vb_cg      vss  cparasitic  c=20f
XCP4           cascode    vss  cparasitic  c=20f
XCP5           vb_n       vss  cparasitic  c=20f
XCP6           vref_n     vss  cparasitic  c=20f
XCP7           vref_x     vss  cparasitic  c=20f
XCP8           ibias      vss  cparasitic  c=20f
XCP9           ib_ls      vss  cparasitic  c=20f

.ends lnta_bias
