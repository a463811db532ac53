* venla: 2.4 GHz MGTR low-noise amplifier, top level

.include venla_coil.sp
.include venla_core.sp
.include venla_bias.sp
.include venla_trim.sp

.subckt venla rfin rfout iref t2 t1 t0 auxen vdd vss
.param lg=7.0n ls=0.8n ld=3.72n

* input match
xlg rfin in venla_coil l={lg}
xcm in gm cap_cmim w=58u l=58u
xca in ga cap_cmim w=58u l=58u
xcgx in s cap_cmim w=12u l=12u
xrm iref gm vss rhigh w=0.5u l=9.2u
xra va ga vss rhigh w=0.5u l=9.2u
xls s vss venla_coil l={ls}

* transconductor and cascode
xcore gm ga s dr iref va vcas ref vss venla_core

* load tank and tap
* Mcas's drain and the tap tune Ld to 2.44 GHz without a fixed tank capacitor
xld vdd dr venla_coil l={ld}
xc1 dr rfout cap_cmim w=20u l=20u
xc2 rfout vss cap_cmim w=36u l=36u

* bias and trim
xbias iref vcas vbp ref vdd vss venla_bias
xtrim va vbp t2 t1 t0 auxen vdd vss venla_trim

* decoupling
xcvb iref vss cap_cmim w=36u l=36u
xcva va vss cap_cmim w=36u l=36u
* 20 pF, because Mcas's gate capacitance takes RF current from vcas
xcvc vcas vss cap_cmim w=115u l=115u
xcdd vdd vss cap_cmim w=80u l=80u
.ends venla
