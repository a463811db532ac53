* venla_bias: the reference mirrors, the DAC bias vbp and the x - s
* generator that sets vcas
*
* Reference. iref (100 uA into the pin) runs down two stacked long NMOS
* diodes. Their mirrors (L >= 1 um) make the PMOS diode on vbp, whose units
* are the DAC's own 1u/1u cells, so the DAC's 1 uA unit is iref / 100 and
* never comes from vb; 100 uA of the same PMOS units into vb (CTm's stack,
* so MT carries 5 mA); and the generator's currents. Every mirror is drawn
* with its input and output units interleaved in one row (common
* centroid), with dummies at both ends.
*
* x - s generator. xr, the source of CTm's cascode replica in the core,
* sits at x less 10 to 33 mV (Mcas's drain is at vdd, the replica's at vb).
* A five-transistor amplifier compares xr with the target tgt, and its
* output is vcas itself: the PMOS mirror's output xpass sources into vcas
* and the pair's xm2 (gate xr) sinks from it. vcas's 20 pF in the top
* level is the loop's one high-impedance node, so it is the dominant pole.
* xpass may run in triode (vdd - vcas is about 0.1 V at 1.08 V); no device
* above vcas must be saturated.
*
*   gs  = Vgs(xgs), a long NMOS in strong inversion, nearly flat in T
*   gf  = gs - Vgs(xgf), xgf a wide follower in weak inversion, so that
*         gs - gf falls by about 1 mV/K
*   tgt = gf + (6/11)(gs - gf) = Vgs(xgs) - (5/11) Vgs(xgf), a tap of
*         eleven equal resistors: 0.40 V at 27 C, rising by 0.54 mV/K;
*         xr follows it, and x - s = tgt + (x - xr) - v(s) is 0.42 V at tt.
*
* Threshold gains into x - s: 1 from xgs and from each pair device, 5/11
* from xgf, and none from the resistors' absolute value (only their ratio
* enters). The net threshold weight, about 0.55, puts x - s at ss 27 mV
* over ff at 85 C and 1.08 V, where MT's Vdsat is 15 mV higher at ff: so
* MT keeps its 4kT/q + 50 mV at ss_cold and ss_hot but not at ff_hot,
* where it lacks 8 mV at 1.32 V and 25 mV at 1.08 V.

.subckt venla_bias iref vb vcas xr vbp vdd vss

* --- reference ----------------------------------------------------------
* iref runs down a stacked pair of NMOS diodes. The lower one, xnref, is the
* mirrors' input (gate mid); the upper one, xnrc, biases the cascodes of the
* outputs whose current must be exact, so that their lower units sit at
* mid, as xnref does: sg13_lv NMOS units change their current by 10 to 15 %
* from 0.3 to 0.5 V of Vds at any length tried (2 to 8 um).
* xnref: 50 units of 4u/4u at 2 uA (0.5 uA a square, moderate inversion, so
* uncascoded copies stay saturated down to about 0.1 V); 800 um2
xnref mid mid vss vss sg13_lv_nmos w=200u l=4u ng=50
* xnrc: 50 cascode units of 4u/1u at 2 uA, at the density of the output
* cascodes, so that those put their lower units' drains at mid
xnrc iref iref mid vss sg13_lv_nmos w=200u l=1u ng=50
* 20 uA out of the vbp diode: 10 units, interleaved with xnref, under a
* cascode of 10 cascode units
xnbp nbp mid vss vss sg13_lv_nmos w=40u l=4u ng=10
xnbpc vbp iref nbp vss sg13_lv_nmos w=40u l=1u ng=10

* PMOS diode on vbp: 20 DAC units at 1 uA, so that its 20 um2 adds little
* (sigma about 1 % of the unit) to the DAC's own cells; interleaved with
* xpvb and xpgs
xpbp vbp vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=20
* 100 uA into vb, CTm's stack: 100 units, interleaved with xpbp
xpvb vb vbp vdd vdd sg13_lv_pmos w=100u l=1u ng=100

* --- x - s target --------------------------------------------------------
* 10 uA into the strong diode: 40 quarter cells (1u/4u, the DAC base's
* cell), 160 um2, so that the feed's own mismatch moves gs by about
* 0.25 mV (ten 1u/1u units moved it by 1.0 mV)
xpgs gs vbp vdd vdd sg13_lv_pmos w=40u l=4u ng=40
* strong diode at 10 uA, about 11 uA a square, strong inversion, where its
* Vgs is nearly flat in temperature; 3.65 um puts x - s at 0.42 V at tt
* (an 8 um long one lowers x - s at ss_cold against tt); 14.6 um2,
* sigma Vth 1.0 mV, gain 1 into tgt
xgs gs gs vss vss sg13_lv_nmos w=3.65u l=4u ng=1
* weak follower at about 1.9 uA (0.024 uA/um, weak inversion): gs - gf is
* its Vgs, falling by about 1 mV/K; 160 um2, sigma Vth 0.3 mV, gain 5/11
xgf vdd gs gf vss sg13_lv_nmos w=80u l=2u ng=8
* its sink, one unit (2 uA, of which the strings take about 0.1 uA); its
* drain gf sits within about 0.1 V of mid, so it needs no cascode
xnf gf mid vss vss sg13_lv_nmos w=4u l=4u ng=1
* Eleven equal rhigh units (125 kOhm each, 1.4 MOhm in all, about 0.15 uA
* from gs): five from gs to tgt, six from tgt to gf, so that
* tgt = gs - (5/11) Vgs(xgf). The ratio sets the slope of x - s at tt:
* 3/7 gave +0.51 mV/K, 1/2 +0.64, 5/11 +0.55. Drawn interleaved
* (B A B A ... B), so only the ratio counts.
xra1 gs ra1 vss rhigh w=0.5u l=46u
xra2 ra1 ra2 vss rhigh w=0.5u l=46u
xra3 ra2 ra3 vss rhigh w=0.5u l=46u
xra4 ra3 ra4 vss rhigh w=0.5u l=46u
xra5 ra4 tgt vss rhigh w=0.5u l=46u
xrb1 tgt rb1 vss rhigh w=0.5u l=46u
xrb2 rb1 rb2 vss rhigh w=0.5u l=46u
xrb3 rb2 rb3 vss rhigh w=0.5u l=46u
xrb4 rb3 rb4 vss rhigh w=0.5u l=46u
xrb5 rb4 rb5 vss rhigh w=0.5u l=46u
xrb6 rb5 gf vss rhigh w=0.5u l=46u

* --- error amplifier: vcas is its output ---------------------------------
* A five-transistor amplifier whose output is vcas itself: the mirror's
* output xpass sources into vcas, xm2 (gate xr) sinks from it, and vcas's
* 20 pF is the only high-impedance node, so the loop has one dominant pole.
* xpass may fall into triode at 1.08 V: its current then needs a little
* more of xm1's, about n kT/q times the shortfall at the input.
* NMOS pair, weak inversion at 2 uA each; 160 um2, sigma Vth 0.3 mV,
* gain 1; interleaved ABBA
xm1 p1 tgt tail vss sg13_lv_nmos w=40u l=4u ng=4
xm2 p2 xr tail vss sg13_lv_nmos w=40u l=4u ng=4
* cascodes hold both pair drains at gs less one weak Vgs, whatever vcas
* and the mirror's diode do, so the pair's Vds-dependence adds no offset
xc1 d1 gs p1 vss sg13_lv_nmos w=20u l=1u ng=2
xc2 vcas gs p2 vss sg13_lv_nmos w=20u l=1u ng=2
* tail, 4 uA: two units; a tail error splits equally and adds no offset
xnt tail mid vss vss sg13_lv_nmos w=8u l=4u ng=2
* PMOS mirror, 2 uA each, 0.01 uA/um: weak inversion, so that xpass stays
* within a few % of saturation down to about 3 kT/q under vdd; 192 um2
* each, sigma Vth 0.16 mV; xpass is the device from vdd into vcas;
* interleaved ABBA
xl1 d1 d1 vdd vdd sg13_lv_pmos w=192u l=1u ng=24
xpass vcas d1 vdd vdd sg13_lv_pmos w=192u l=1u ng=24

* --- decoupling -----------------------------------------------------------
* about 0.5 pF, referred to vdd like the DAC gates
xcapbp vbp vdd cap_cmim w=18u l=18u

* estimated wire loads
cwbp vbp vss 5f
cwgs gs vss 2f
cwgf gf vss 2f
cwtgt tgt vss 2f
cwd1 d1 vss 2f
cwmid mid vss 5f

.ends venla_bias
