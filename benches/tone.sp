* VENLA transducer gain of one -35 dBm tone in transient, code 4
.include ../ip/venla.sp
.param code=4 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u

* 50 ohm source of -35 dBm available power at 2.44 GHz
.param pin=-35 ftone=2.44e9
.param vemf={sqrt(8*50*1e-3*10**(pin/10))}
vsource src 0 dc 0 sin(0 {vemf} {ftone} 0 0 0)
rsource src rfin 50
rload rfout 0 50

.control
save v(rfout)
tran 2p 50.5n 0 2p
linearize v(rfout)
wrdata tone_out.txt v(rfout)
.endc
.end
