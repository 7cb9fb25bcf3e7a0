* Pin impedances with no device under test must fail
* expect-error unknown subckt: xdut 
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include ../../benches/rigs/ports.sp
.end
