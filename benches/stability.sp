* VENLA stability factors from 0.1 to 10 GHz at every trim code
.include ../ip/venla.sp
.param code=0 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u

vport1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfout 0 dc 0 ac 0 portnum 2 z0 50

.control
let index = 0
while index < 8
  alterparam code = $&index
  reset
  sp dec 25 0.1e9 10e9
  let Rbase = 50
  wrs2p stability_code{$&index}.s2p
  let index = index + 1
end
.endc
.end
