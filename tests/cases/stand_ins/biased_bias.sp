* ============================================================================
* biased_bias.sp  bias and amplifier devices at voltages set by the deck
* ============================================================================

* Each current-setting device that the operating-point bench reads by name
* stands alone at Vgs 0.6 V. Its drain sits at v_bias_d from its source,
* except XMC1 (v_mc1_d) and XMNM2 (v_mnm2_d), so a deck can make either the
* least.

.subckt lnta_bias vdd vss
Vgn    gn    vss  0.6
Vgp    gp    vss  {vdd - 0.6}
Vdn    dn    vss  {v_bias_d}
Vdp    dp    vss  {vdd - v_bias_d}
Vdmc1  dmc1  vss  {v_mc1_d}
XM1_1    dn    gn  vss  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=1
XM2_1    dn    gn  vss  vss  sg13_lv_nmos  w=3u   l=0.13u  ng=1
XMC1     dmc1  gn  vss  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=4
XMC2     dn    gn  vss  vss  sg13_lv_nmos  w=48u  l=0.13u  ng=16
XMCS1    dn    gn  vss  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=2
XMCSC1   dn    gn  vss  vss  sg13_lv_nmos  w=12u  l=0.13u  ng=1
XMP1_1   dp    gp  vdd  vdd  sg13_lv_pmos  w=4u   l=1u     ng=1
XMP3     dp    gp  vdd  vdd  sg13_lv_pmos  w=144u l=1u     ng=36
XMP4     dp    gp  vdd  vdd  sg13_lv_pmos  w=36u  l=1u     ng=9
XMP5     dp    gp  vdd  vdd  sg13_lv_pmos  w=288u l=1u     ng=72
XMP6     dp    gp  vdd  vdd  sg13_lv_pmos  w=8u   l=1u     ng=2
XMPPASS  dp    gp  vdd  vdd  sg13_lv_pmos  w=20u  l=0.5u   ng=4
XMPPTAT  dp    gp  vdd  vdd  sg13_lv_pmos  w=3u   l=1u     ng=1
XMPCS    dp    gp  vdd  vdd  sg13_lv_pmos  w=20u  l=0.5u   ng=4
XMFM     dn    gn  vss  vss  sg13_lv_nmos  w=8u   l=4u     ng=4
XMPCR    dp    gp  vdd  vdd  sg13_lv_pmos  w=16u  l=4u     ng=4
.ends lnta_bias

.subckt lnta_cmfb vdd vss
Vgn    gn     vss  0.6
Vgp    gp     vss  {vdd - 0.6}
Vdn    dn     vss  {v_bias_d}
Vdp    dp     vss  {vdd - v_bias_d}
Vdmnm2 dmnm2  vss  {v_mnm2_d}
XMBD     dn     gn  vss  vss  sg13_lv_nmos  w=10u  l=1u     ng=5
XMNTA    dn     gn  vss  vss  sg13_lv_nmos  w=2u   l=1u     ng=1
XMNC2    dn     gn  vss  vss  sg13_lv_nmos  w=48u  l=0.5u   ng=6
XMNM2    dmnm2  gn  vss  vss  sg13_lv_nmos  w=1u   l=8u     ng=1
XMPTA    dn     gn  vss  vss  sg13_lv_nmos  w=2u   l=1u     ng=1
XMPC2    dn     gn  vss  vss  sg13_lv_nmos  w=48u  l=0.5u   ng=6
XMPM2    dn     gn  vss  vss  sg13_lv_nmos  w=1u   l=8u     ng=1
XMNOA    dp     gp  vdd  vdd  sg13_lv_pmos  w=10u  l=1u     ng=1
XMPOA    dp     gp  vdd  vdd  sg13_lv_pmos  w=10u  l=1u     ng=1
.ends lnta_cmfb
