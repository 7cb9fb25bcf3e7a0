* ============================================================================
* function_rbb.sp  switching mixer into a resistive baseband
* ============================================================================

* The function bench with each baseband node at 50 pF and a return of rbb to
* the common mode in place of the TIA. rbb = 1k is the baseband fixture that
* the TIA replaced. The return is a transconductance, so it adds no noise.

.include ../fixtures/source.sp
.include ../fixtures/mixer.sp

.param rbb=1k

.subckt baseband_rbb node vcm
Cbb      node  0    50p
Gret     node  vcm  node  vcm  {1 / rbb}
.ends baseband_rbb

XDUT   rfin outp outn en vdd 0  lnta
VDD    vdd  0  {vdd}
VEN    en_drive  0  {vdd}
Ren    en_drive  en  100

* 510 MHz tone, 10 mV at the source
VSIG   vsig 0  dc 0 sin(0 10m 510meg)
XSRC   rfin vsig  rf_source

* Four-phase 25 percent LO at 500 MHz, phase 0 high at time zero as in the
* function bench
VLO0   lo0_drive  0  pwl(0 {vdd} 470p {vdd} 500p 0 1.97n 0 2n {vdd}) r=0
VLO1   lo1_drive  0  pulse(0 {vdd} 470p   30p 30p 470p 2n)
VLO2   lo2_drive  0  pulse(0 {vdd} 970p   30p 30p 470p 2n)
VLO3   lo3_drive  0  pulse(0 {vdd} 1.47n  30p 30p 470p 2n)
Rlo0   lo0_drive  lo0  50
Rlo1   lo1_drive  lo1  50
Rlo2   lo2_drive  lo2  50
Rlo3   lo3_drive  lo3  50

* Mixer and baseband, with the I currents sensed
XMIX   outp outn lo0 lo1 lo2 lo3 mix_ip mix_in bbq_p bbq_n 0  passive_mixer
Vbb_p  mix_ip  bbi_p  0
Vbb_n  mix_in  bbi_n  0
Vcm    vcm  0  {vdd/4}
XBBIP  bbi_p  vcm  baseband_rbb
XBBIN  bbi_n  vcm  baseband_rbb
XBBQP  bbq_p  vcm  baseband_rbb
XBBQN  bbq_n  vcm  baseband_rbb

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vbb_p#branch vbb_n#branch vdd#branch rfin vdd
tran 10p 400n 0 10p
let baseband = i(vbb_p) - i(vbb_n)
let input = v(rfin)
let power = -i(vdd) * v(vdd)
wrdata function.dat baseband input power
.endc
