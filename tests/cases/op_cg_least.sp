* Saturation margins of probes at set node voltages, common gate least
* A lone device at Vgs 0.75 V, Vds 0.26 V reads -10.87 mV in PSP.
* expect margin_cg_mv   -10.87  2
* expect sat_margin_mv  -10.87  2
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param v_x=0.26 v_outp=0.45 v_outn=0.6 v_ibls=0.45 v_gcg=0.75 v_mbg=0.25
.param v_gt=0.6 v_n1d=0.25 v_gn1=0.45 v_gcc=0.8 v_gp1=0.6
.param v_bias_d=0.6 v_mc1_d=0.6 v_mnm2_d=0.6
.include stand_ins/biased_core.sp
.include ../../benches/rigs/op.sp
.end
