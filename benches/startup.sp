* VENLA bias start-up from a supply ramp, iref before and after vdd,
* every bias node from 0 V

.include ../ip/venla.sp
.param code=4 auxen=1
.include fixture.inc

rsource rfin 0 50
rload rfout 0 50

* order 0 ramps iref 5 us ahead of vdd, order 1 ramps it 5 us after
.param order=0 tvdd={5u*(1-order)} tiref={5u*order}
vsupply vdd 0 dc {vdd} pwl(0 0 {tvdd} 0 {tvdd+1u} {vdd})
ibench pref 0 dc 100u pwl(0 0 {tiref} 0 {tiref+1u} 100u)

.nodeset v(xdut.vb)=0.75 v(xdut.va)=0.5 v(xdut.vcas)=0.95 v(xdut.gm)=0.75 v(xdut.ga)=0.5

.control
save v(xdut.vb) v(xdut.va) v(xdut.vcas) v(xdut.gm) v(xdut.ga)
op
let value = v(xdut.vb)
set reference_vb = "$&value"
let value = v(xdut.va)
set reference_va = "$&value"
let value = v(xdut.vcas)
set reference_vcas = "$&value"
let value = v(xdut.gm)
set reference_gm = "$&value"
let value = v(xdut.ga)
set reference_ga = "$&value"
* The transient starts from the operating point with vdd and iref at 0 V
* and the pads' iovdd already up. Started with uic instead, iovdd's step
* to vddio at t = 0 stopped ngspice at 0.15 ns at tt and -20 C ("timestep
* too small" in a pad diode or the iref meter), with any bias block in
* place, even a stub.
foreach order 0 1
  alterparam order = $order
  reset
  alter vsupply dc = 0
  alter ibench dc = 0
  tran 10n 30u
  let last = length(v(xdut.vb)) - 1
  let deviation = vector(5)
  let deviation[0] = abs(v(xdut.vb)[last] - $reference_vb)
  let deviation[1] = abs(v(xdut.va)[last] - $reference_va)
  let deviation[2] = abs(v(xdut.vcas)[last] - $reference_vcas)
  let deviation[3] = abs(v(xdut.gm)[last] - $reference_gm)
  let deviation[4] = abs(v(xdut.ga)[last] - $reference_ga)
  let bias_error_mv = 1e3*vecmax(deviation)
  print bias_error_mv
end
.endc
.end
