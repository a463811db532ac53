* venla_trim: 3-bit trim current DAC into the CTs diode

.subckt venla_trim va vbp t2 t1 t0 auxen vdd vss

* enable logic, minimum-size static gates
* switch gates are bit NAND auxen, active low
xlin ab auxen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xlip ab auxen vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn2a e2 t2 m2 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn2b m2 auxen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp2a e2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xp2b e2 auxen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn1a e1 t1 m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn1b m1 auxen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp1a e1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xp1b e1 auxen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xn0a e0 t0 m0 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xn0b m0 auxen vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xp0a e0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xp0b e0 auxen vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1

* base, always on with auxen: one unit cell, so code 0 puts ST at about
* 10 uA. One unit a step keeps ST at 10 to 80 uA, under the IIP3 optimum,
* where the IM3 slope at -32 dBm stays clear of 2.7 on the extracted core.
xub_1 db vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ same unit as vbp diode, no cascode room
xsb db ab va vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1u per uA, equal drop per group

* t2: 4 unit cells
xu2_1 d2 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ same unit as vbp diode, no cascode room
xu2_2 d2 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xu2_3 d2 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xu2_4 d2 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xs2 d2 e2 va vdd sg13_lv_pmos w=4u l=0.13u ng=1 $ 1u per uA, equal drop per group

* t1: 2 unit cells
xu1_1 d1 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ same unit as vbp diode, no cascode room
xu1_2 d1 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xs1 d1 e1 va vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ 1u per uA, equal drop per group

* t0: 1 unit cell
xu0_1 d0 vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 $ same unit as vbp diode, no cascode room
xs0 d0 e0 va vdd sg13_lv_pmos w=1u l=0.13u ng=1 $ 1u per uA, equal drop per group

* auxen low: hold va at vss
xpd va ab vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ sinks switch leakage only

* estimated wire loads
cwva va vss 5f
cwvbp vbp vss 5f
cwdb db vss 2f
cwd2 d2 vss 2f
cwd1 d1 vss 1f
cwd0 d0 vss 1f
cwab ab vss 1f
cwe2 e2 vss 1f
cwe1 e1 vss 1f
cwe0 e0 vss 1f
.ends venla_trim
