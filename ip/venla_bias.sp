* venla_bias: cascode and trim DAC bias

.subckt venla_bias vb vcas vbp vdd vss

* DAC reference
* 0.4 um slice of a CTm finger, about 19 uA for the 19 units
xref ref vb vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1
* wide cascode on vb holds ref near 0.28 V, so the unit current does not follow vdd
xrefcas vbp vb ref vss sg13_lv_nmos w=8u l=0.13u ng=2

* DAC unit diodes, the trim DAC unit at 1 uA
xdiode1 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode2 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode3 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode4 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode5 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode6 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode7 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode8 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode9 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode10 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode11 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode12 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode13 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode14 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode15 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode16 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode17 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode18 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xdiode19 vbp vbp vdd vdd sg13_lv_pmos w=1u l=1u ng=1

* vcas generator
* 28 units into the margin stack, saturated everywhere because top sits near 0.4 V
xfeed top vbp vdd vdd sg13_lv_pmos w=28u l=1u ng=28
* 4 units only, because this source drops into triode at 1.08 V and its loss must stay a small share of the stack
xcasfeed vcas vbp vdd vdd sg13_lv_pmos w=4u l=1u ng=4
* Mcas replica, 1 um at 4 uA lands within 10 mV of the Vgs of Mcas
xcasreplica vcas vcas top vss sg13_lv_nmos w=1u l=0.13u ng=1
* flat part of the margin, about 6 kOhm
xmargin top mid vss rppd w=0.5u l=11.5u
* rising part of the margin, 1 um long so its resistance follows mobility and grows when hot
xtriode mid vcas edge vss sg13_lv_nmos w=3.2u l=1u ng=1
* MT replica, two reference slices at 0.85 times the reference density sit about 90 mV under the edge of saturation
xedge edge vb vss vss sg13_lv_nmos w=0.8u l=0.13u ng=2

* decoupling
* About 4 pF. The cascode gate needs its own RF ground, because the replica leaves vcas at about 30 kOhm.
xcapcas vcas vss cap_cmim w=52u l=52u
* about 0.5 pF, referred to vdd like the DAC gates
xcapbp vbp vdd cap_cmim w=18u l=18u

* estimated wire loads
cwbp vbp vss 5f
cwref ref vss 2f
cwtop top vss 3f
cwmid mid vss 1f
cwedge edge vss 2f

.ends venla_bias
