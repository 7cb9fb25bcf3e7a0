* Bias and amplifier margins at set voltages, mnm2 least
* XMNM2 alone at Vgs 0.6 V, Vds 0.05 V reads -282.21 mV in PSP; XMC1 at
* Vds 0.35 V keeps +160.98 mV.
* expect bias_mc1_mv       160.98  2
* expect amp_n_mirror_mv -282.21  2
* expect bias_margin_mv  -282.21  2
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param v_x=0.5 v_outp=0.8 v_outn=0.6 v_ibls=0.45 v_gcg=0.75 v_mbg=0.25
.param v_gt=0.6 v_n1d=0.25 v_gn1=0.45 v_gcc=0.8 v_gp1=0.6
.param v_bias_d=0.6 v_mc1_d=0.35 v_mnm2_d=0.05
.include stand_ins/biased_core.sp
.include ../../benches/rigs/op.sp
.end
