* VENLA noise figure over the band at every trim code
.include ../ip/venla.sp
.param code=0 auxen=1
.include fixture.inc

vsupply vdd 0 {vdd}
ibench pref 0 100u

* The source and load are noiseless, and the source's own 4kT0R at
* T0 = 290 K is added below, so NF keeps the IEEE definition at every
* corner temperature.
vsource src 0 dc 0 ac 1
rsource src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
let index = 0
let boltzmann = 1.380649e-23
while index < 8
  alterparam code = $&index
  reset
  noise v(rfout) vsource lin 9 2.40e9 2.48e9
  setplot noise1
  let nf = 10*log10(1 + inoise_spectrum^2/(4*boltzmann*290*50))
  let nf_max_db = vecmax(nf)
  print nf_max_db
  destroy all
  let index = index + 1
end

* every device's share at 2.44 GHz and code 4, for venla.noise
alterparam code = 4
reset
noise v(rfout) vsource lin 1 2.44e9 2.44e9 1
setplot noise1
print all > noise_contributions.txt
.endc
.end
