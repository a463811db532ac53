* venla_core alone at DC: MT's current from the CTm mirror, and ST's at code 4
* The core's next stages in place: iref and the DAC current from PMOS
* mirrors on vdd, the 30 kOhm rhigh gate feeds of ip/venla.sp, vcas from a
* replica of Mcas over a resistor, dr to vdd through a resistor.
.param itrim=13u

vsupply vdd 0 {vdd}

* iref, 100 uA, from a PMOS mirror; 32u/1u stays saturated with vb near
* 0.8 V at 1.08 V, where fixture.inc's 8u/1u gives 83 uA at ss_cold
ibref pref 0 100u
xmrefd pref pref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xmrefo vbm pref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
virefm vbm vb 0

* DAC-like current into va: venla_trim's 5 base units plus 8 for t2, 1 uA
* each, so 13 uA at code 4 and ST near ten times that
ibtrim ptrim 0 {itrim}
xmtrimd ptrim ptrim vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmtrimo va ptrim vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* vcas: a Mcas replica at Mcas's density (6.25 uA/um) plus 0.3 V
ibcas pcas 0 10u
xmcasd pcas pcas vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmcaso vcas pcas vdd vdd sg13_lv_pmos w=2u l=1u ng=1
rcas vcas vrep 30k
xmcasrep vrep vrep 0 0 sg13_lv_nmos w=1.6u l=0.13u ng=1

* gate feeds as in ip/venla.sp
xrm vb gm 0 rhigh w=0.5u l=9.2u
xra va ga 0 rhigh w=0.5u l=9.2u

* load: dr to vdd through 40 Ohm; s to vss through a 0 V meter
rload vdd dr 40
vs s 0 0

* the DAC reference's drain held where the bias block's cascode holds it
vrefd ref 0 0.28

xdut gm ga s dr vb va vcas ref 0 venla_core

.control
save i(vs) i(virefm) i(vrefd) v(xdut.x) v(vcas) v(vb) v(va) v(dr)
op
let core_ma = 1e3*i(vs)
let iref_ua = 1e6*i(virefm)
let x_v = v(xdut.x)
let vcas_v = v(vcas)
let vb_v = v(vb)
let va_v = v(va)
let dr_v = v(dr)
let dac_ref_ma = -1e3*i(vrefd)
print core_ma iref_ua x_v vcas_v vb_v va_v dr_v dac_ref_ma
* ST off, as with auxen low: no DAC current, va sinks to vss through CTs
* and MT alone carries i(vs); ST's share is the difference
alterparam itrim = 0
reset
op
let mt_current_ma = 1e3*i(vs)
let st_current_ma = op1.core_ma - mt_current_ma
print mt_current_ma st_current_ma
.endc
.end
