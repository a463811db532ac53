* VENLA bias start-up from a supply ramp, iref before and after vdd

.include ../ip/venla.sp
.param code=4 auxen=1
.include fixture.inc

rsource rfin 0 50
rload rfout 0 50

* order 0 ramps iref 5 us ahead of vdd, order 1 ramps it 5 us after
.param order=0 tvdd={5u*(1-order)} tiref={5u*order}
vsupply vdd 0 dc {vdd} pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
ibench pref 0 dc 100u pwl(0 0 {tiref} 0 {tiref+1u} 100u)

.nodeset v(iref)=0.75 v(xdut.va)=0.5 v(xdut.vcas)=0.95 v(xdut.gm)=0.75 v(xdut.ga)=0.5

.control
save v(iref) v(xdut.va) v(xdut.vcas) v(xdut.gm) v(xdut.ga)
op
let value = v(iref)
set reference_vb = "$&value"
let value = v(xdut.va)
set reference_va = "$&value"
let value = v(xdut.vcas)
set reference_vcas = "$&value"
let value = v(xdut.gm)
set reference_gm = "$&value"
let value = v(xdut.ga)
set reference_ga = "$&value"
foreach order 0 1
  alterparam order = $order
  reset
  tran 10n 30u uic
  let last = length(v(iref)) - 1
  let deviation = vector(5)
  let deviation[0] = abs(v(iref)[last] - $reference_vb)
  let deviation[1] = abs(v(xdut.va)[last] - $reference_va)
  let deviation[2] = abs(v(xdut.vcas)[last] - $reference_vcas)
  let deviation[3] = abs(v(xdut.gm)[last] - $reference_gm)
  let deviation[4] = abs(v(xdut.ga)[last] - $reference_ga)
  let bias_error_mv = 1e3*vecmax(deviation)
  print bias_error_mv
end
.endc
.end
