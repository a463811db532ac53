* venla_core: MGTR transconductor, cascode, the DC sink at x and the two
* control transistors

.subckt venla_core gm ga s dr vb va vcas xr vss

* main transistor, 5 mA at gm/ID of about 6 (g3 < 0)
* 1.6 um fingers so that CTm is one finger of the same device
xmt x gm s vss sg13_lv_nmos w=80u l=0.13u ng=50

* auxiliary transistor, from about 5 to 120 uA over the codes, on the rising
* flank of its g3; 320 um (2 um fingers) puts the null of the third order in
* codes 2 to 5 at every corner with the sink below (sizing/variants.py,
* sink_15m_l018_d140_st320_c2_16_base025); CTs below is eight fingers: K = 20
xst x ga s vss sg13_lv_nmos w=320u l=0.13u ng=160

* cascode: carries the pair's 5 mA and the sink's 1.5 mA at 140 um/mA;
* 0.18 um lines the rest of the third order up against ST's g3 at tt and
* ff_hot with the sink, where 0.13 um lines up only ff_hot (design review,
* finding 43); 4 um fingers
xmc dr vcas x vss sg13_lv_nmos w=912u l=0.18u ng=228

* DC sink from x: about 280 ohm takes 1.5 mA at x - s of 0.42 V, so that Mcas's
* gm rises against MT's, x swings less, and the rest of the third order turns
* to face ST's g3 at every corner (architecture, "The sink transconductor");
* a resistor adds no third order of its own; 4 um wide for its current
xxsink x vss vss rppd w=4u l=3.97u

* CTm: one MT finger, N = 50, under a replica of the cascode
* iref's copy enters at vb, the top of the stack
xcm xr vb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
* Mcas's replica at Mcas's density: 14 um at 0.18 um carries the 100 uA at
* 7.1 uA/um, as Mcas's 912 um carries 6.5 mA, so xr sits at x; xr is a port
* because the bias block regulates it to the x - s target
xcr vb vcas xr vss sg13_lv_nmos w=14u l=0.18u ng=4

* CTs: eight ST fingers, diode at vss, takes the DAC current
xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends venla_core
