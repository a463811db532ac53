* VENLA supply power at every trim code, no RF
.include ../ip/venla.sp
.param code=0 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u

rsource rfin 0 50
rload rfout 0 50

.control
save v(vdd) i(vddip) i(virefm)
let index = 0
while index < 8
  alterparam code = $&index
  reset
  tran 1n 300n
  meas tran ip_avg avg i(vddip) from=200n to=300n
  meas tran iref_avg avg i(virefm) from=200n to=300n
  meas tran vdd_avg avg v(vdd) from=200n to=300n
  let p_mw = 1e3*vdd_avg*(ip_avg + iref_avg)
  print p_mw
  let index = index + 1
end
.endc
.end
