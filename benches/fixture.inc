* bench fixture: supplies, pads, iref mirror and trim pins

.param bit2={floor(code/4)} bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}

* pad supplies
.global sub!
vsub sub! 0 0
vio iovdd 0 {vddio}

* analog pads
xpadin 0 vdd 0 iovdd rfin rfin_res sg13g2_IOPadAnalog
xpadout 0 vdd 0 iovdd rfout rfout_res sg13g2_IOPadAnalog

* iref from a PMOS mirror, so the pin never rises above vdd. 32 um keeps
* the output saturated with vb near 0.8 V at 1.08 V, where 8 um gave 83 uA.
xmrefd pref pref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
xmrefo irefm pref vdd vdd sg13_lv_pmos w=32u l=1u ng=8
virefm irefm iref 0

* trim pins through 1 kOhm
vt2 t2d 0 {vdd*bit2}
vt1 t1d 0 {vdd*bit1}
vt0 t0d 0 {vdd*bit0}
vaux auxd 0 {vdd*auxen}
rt2 t2d t2 1k
rt1 t1d t1 1k
rt0 t0d t0 1k
raux auxd auxen 1k

* the LNA, its own supply current measured
vddip vdd vdd_ip 0
xdut rfin rfout iref t2 t1 t0 auxen vdd_ip 0 venla
