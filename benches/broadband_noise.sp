* VENLA noise figure from 1.5 to 3.5 GHz at code 4, for the datasheet plots
.include ../ip/venla.sp
.param code=4 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u

vsource src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
noise v(rfout) vsource lin 81 1.5e9 3.5e9
setplot noise1
let nf = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))
wrdata broadband_nf.txt nf
.endc
.end
