* VENLA S-parameters and noise figure from 1.5 to 3.5 GHz at code 4, for the datasheet plots
.include ../ip/venla.sp
.param code=4 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 81 1.5e9 3.5e9
let Rbase = 50
wrs2p broadband.s2p
.endc
.end
