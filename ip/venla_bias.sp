* venla_bias: cascode and trim DAC bias

.subckt venla_bias vb vcas vbp ref vdd vss

* DAC reference: its transistor sits in venla_core beside CTm, its drain on ref
* wide cascode on vb holds ref near 0.28 V, so the unit current does not follow vdd; 4 um fingers at the reference's 1 mA
xrefcas vbp vb ref vss sg13_lv_nmos w=420u l=0.13u ng=105

* DAC diode: 1000 units of the DAC's 1u/1u cell in parallel, so the reference's 1 mA gives the 1 uA unit
xdiode vbp vbp vdd vdd sg13_lv_pmos w=1000u l=1u ng=1000

* vcas generator
* The replicas whose threshold enters x - s are sized for sigma Vth of 3 mV
* or less, W L of 1.7 um2 or more (design review, finding 27); the stack's
* current grows with them at the densities the small replicas had.
* 730 units into the margin stack, saturated everywhere because top sits near 0.4 V
xfeed top vbp vdd vdd sg13_lv_pmos w=730u l=1u ng=730
* 56 units only, because this source drops into triode at 1.08 V and its loss must stay a small share of the stack
xcasfeed vcas vbp vdd vdd sg13_lv_pmos w=56u l=1u ng=56
* Mcas replica, 14 fingers of 1 um at 4 uA each land within 10 mV of the Vgs of Mcas; 1.8 um2, sigma Vth about 2.9 mV
xcasreplica vcas vcas top vss sg13_lv_nmos w=14u l=0.13u ng=14
* flat part of the margin, about 220 Ohm at the stack's 0.75 mA
xmargin top mid vss rppd w=11.9u l=10u
* rising part of the margin, 1 um long so its resistance follows mobility and grows when hot; 28 fingers of 3.2 um hold x where the slow and hot corner keeps codes in the slope window
xtriode mid vcas edge vss sg13_lv_nmos w=89.6u l=1u ng=28
* MT replica, nine CTm-wide fingers (14.4 um, 1.9 um2, sigma Vth about 2.8 mV) at 0.85 times CTm's density sit about 90 mV under the edge of saturation
xedge edge vb vss vss sg13_lv_nmos w=14.4u l=0.13u ng=9

* decoupling
* About 4 pF. The cascode gate needs its own RF ground, because the replica leaves vcas at about 2 kOhm.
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
