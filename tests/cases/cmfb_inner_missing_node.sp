* Loop bench on a bias block with no node shift_top must fail
* expect-error cmfb: xbias\.shift_top is not a circuit node
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include stand_ins/unprobed_bias.sp
.include ../../benches/rigs/cmfb.sp
.end
