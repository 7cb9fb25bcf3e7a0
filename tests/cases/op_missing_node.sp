* Saturation margins of a core that lacks the mirror gate node
* expect-error singular matrix:\s+check node xdut\.xcore\.mbg
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.param v_bias_d=0.6 v_mc1_d=0.6 v_mnm2_d=0.6
.include stand_ins/biased_core_no_mbg.sp
.include ../../benches/rigs/op.sp
.end
