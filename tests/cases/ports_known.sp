* Pin impedances and reverse isolation of a stand-in with known values
* expect rfin_dc_v            0.35     0.0005
* expect rfin_r_500mhz_ohm    50.0     0.05
* expect rfin_c_500mhz_ff     2000     1
* expect outp_z_100mhz_ohm    1693.47  0.5
* expect outp_r_500mhz_ohm    2000     1
* expect outp_c_1ghz_ff       500      0.5
* expect outn_z_1ghz_ohm      159.03   0.1
* expect outn_r_100mhz_ohm    4000     2
* expect outn_c_500mhz_ff     1000     1
* expect isolation_p_db       -60.01   0.01
* expect isolation_n_db       -80.01   0.01
.lib cornerMOSlv.lib mos_tt
.param vdd=1.2
.include stand_ins/lnta_ports.sp
.include ../../benches/rigs/ports.sp
.end
