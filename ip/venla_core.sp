* venla_core: MGTR transconductor, cascode and the two control transistors

.subckt venla_core gm ga s dr vb va vcas ref vss

* main transistor, 5 mA at gm/ID of about 6 (g3 < 0)
* 1.6 um fingers so that CTm is one finger of the same device
xmt x gm s vss sg13_lv_nmos w=80u l=0.13u ng=50

* auxiliary transistor, 50 to 190 uA, from the knee of its g3 onto its plateau
* 2 um fingers, CTs below is eight of them: ratio K = 10
xst x ga s vss sg13_lv_nmos w=160u l=0.13u ng=80

* cascode, gm/ID near 14 to keep vcas low at 1.08 V
xmc dr vcas x vss sg13_lv_nmos w=800u l=0.13u ng=200

* CTm: one MT finger, N = 50, under a 1/50 replica of the cascode
* iref enters at vb, the top of the stack
xcm xr vb vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1
xcr vb vcas xr vss sg13_lv_nmos w=16u l=0.13u ng=4

* DAC reference: ten CTm fingers, five either side of CTm in its centroid,
* so its 1 mA is 10 times iref and tracks MT's density; 16 um x 0.13 um
* (2.1 um2) keeps its sigma Vth near 2.7 mV, against 17 mV for the 0.4 um
* slice it replaces (design review, finding 27). The drain, ref, goes to
* the bias block's cascode and the DAC's PMOS diode.
xref ref vb vss vss sg13_lv_nmos w=16u l=0.13u ng=10

* CTs: eight ST fingers, diode at vss, takes the DAC current
xcs va va vss vss sg13_lv_nmos w=16u l=0.13u ng=8

.ends venla_core
