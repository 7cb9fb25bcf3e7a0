* Supply rejection of a stand-in with known supply paths and Gm of 40 mS
* expect gm_500mhz_ms      40.000   0.001
* expect gm_510mhz_ms      40.000   0.001
* expect supply_1mhz_ua    796.28   0.1
* expect supply_100mhz_ua  214.34   0.1
* expect psrr_1mhz_db      -40.04   0.01
* expect psrr_100mhz_db    -51.44   0.01
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include stand_ins/lnta_supply.sp
.include ../../benches/rigs/psrr.sp
.end
