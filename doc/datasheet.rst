VENLA datasheet
===============

VENLA is a single-ended 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2 sg13_lv devices. An inductively degenerated common-source stage drives a cascode into an LC load, and a capacitive tap matches the load to 50 ohm. The transconductor is a self-biased MGTR pair: MT carries 5 mA in strong inversion, and ST, twice as wide, carries 10 to 80 uA set by a 3-bit trim code. The core (MT, ST, the cascode and both control transistors) is drawn, and every figure of the LNA below comes from its extracted netlist (capacitance only), with the bias, the trim DAC and the pads as schematics. Figures tagged model come from the Volterra model.

Pins
----

=========  =========  ==============================================================
pin        direction  description
=========  =========  ==============================================================
rfin       input      RF input through the analog pad, DC-blocked inside
rfout      output     RF output into 50 ohm through the analog pad, DC-blocked inside
iref       input      100 uA into vb, sourced by a PMOS mirror on vdd
t2 t1 t0   input      trim code, full-swing logic
auxen      input      high in operation, low turns ST off and keeps MT biased
vdd, vss   supply     1.08 to 1.32 V
=========  =========  ==============================================================

Operation
---------

iref enters at the top of a stack of CTm (one 1.6 um finger of MT) under a 1/50 replica of the cascode, so vb settles at MT's gate voltage for 100 uA a finger and MT, with 50 fingers, carries 5 mA through 30 kOhm from vb. The trim DAC sources one base unit plus one unit a code step (1 uA each) into CTs, eight 2 um fingers of ST, and ST with 80 such fingers carries ten times that. vcas is made in venla_bias from a replica of Mcas stacked on a replica of MT at the edge of saturation, plus a resistor and a long triode device for a margin that grows when hot, so x sits 0.42 V above s at tt. vcas has 20 pF of its own to ground, because Mcas's 1 pF of gate capacitance otherwise takes RF current from it.

The input resonates Lg (7.0 nH) and Ls (0.8 nH) with the gate capacitance of MT and ST and a 0.22 pF MIM capacitor from the input to s, which sets the real part to 50 ohm. The load is Ld (3.72 nH) with Mcas's drain capacitance, the drawn core's wiring on dr and the tap C1 and C2. No fixed tank capacitor is fitted.

Changes from the reference design
---------------------------------

The reference design (Abbasi, Sulaiman and Teymourzadeh, "High linear low noise amplifier based on self-biasing multiple gated transistors", Section II) is a PMOS MGTR cascode at 2 V in 90 nm CMOS. VENLA differs as follows.

- Supply: 1.2 V. The control transistors in the sources of the reference leave the auxiliary transistor no drain headroom here, so they are diode-connected replicas with their sources at vss, feeding the gates through 30 kOhm.
- Polarity and ratio: both transistors are NMOS, because the NMOS gives more fT for the current. ST is 160 um against MT's 80 um, at 0.2 to 1.6 % of MT's current.
- Body connections: the kit's lv NMOS sits in the common p-substrate, so CTm and CTs have their bodies at vss. With their sources at vss too, the body effect that the reference used to set its control resistance does nothing here, and the trim current takes its place.

Model and trim
--------------

The Volterra model (venla/model.py) reads one characterisation of the whole LNA at the corner (venla/characterise.py). In one ngspice session it takes the operating point at every code, AC runs from the 50 ohm source and from a test current into each node where a transistor acts, and DC sweeps of the LNA's own MT, ST and Mcas with their nodes held by sources that ``alter`` switches in. Each device is a polynomial in vgs, vds and vbs with its terminal charges, and the model sums the nonlinear currents order by order to the fifth, which is the reference's epsilon = g3 - g_OB (equations 2 to 5) generalised to three devices and their drain voltages. It prints every term, and the bench ``model`` runs it at every corner.

The trim procedure (venla/trim.py) reads va at every code, predicts each code, and picks the best IIP3 among codes whose fit and both IM3 segment slopes lie in 2.7 to 3.3 once 0.11 is taken off each. The model's slopes read high against the two-tone bench, never low, by up to 0.11 on the extracted core at tt.

The model was checked against two-tone transients of the same configurations (``make model-cases``, schematic at tt, before the layout was in; IIP3 at -35 dBm):

===================================  ===================  ===================
case                                 model                transient
===================================  ===================  ===================
LNA, codes 0, 4 and 7                +2.79, +2.92, +2.55  +2.83, +2.93, +2.60
LNA, auxen low                       +0.90                +0.78
x held by a source, codes 0, 4, 7    +1.89, +1.01, +1.51  +1.87, +0.94, +1.39
x held, auxen low                    +3.28                +3.29
va forced 0.28 to 0.50 V (8 points)  +0.74 to +2.88       +0.52 to +3.01
vcas +0.1 and +0.2 V, auxen low      -1.64, -3.45         -1.78, -3.50
===================================  ===================  ===================

Every case lies within 0.22 dB. The model's terms at tt, code 4 (schematic), each as the IIP3 it would set alone and its phase against MT's g3: MT's g3 +9.5 dBm, MT's vgs-vds cross terms +4.8 dBm at -12 degrees, MT's g_OB +4.2 dBm at -25 degrees, ST's g3 +2.4 dBm at -180 degrees, ST's charges +5.7 dBm at +57 degrees, the cascode node +0.2 dBm at -141 degrees. ST's g3 cancels MT's g3 and more, but the rest lies about 146 degrees from it, so no code reaches a null (doc/failures.rst, "A trim that does not move IIP3").

Trim codes at tt
----------------

``make eight-codes`` (extracted core, tt, two-tone at 1 ps): every code's IIP3 at -35 dBm and slopes beside the model. The trim picked code 1, 0.09 dB under the best code, 2.

====  ===========  ======================  ===========  ====================
code  two-tone     slopes (fit, segments)  model        model slopes
====  ===========  ======================  ===========  ====================
0     +1.31 dBm    2.84, 2.87, 2.81        +1.34 dBm    2.92, 2.93, 2.90
1     +1.46 dBm    2.81, 2.85, 2.77        +1.53 dBm    2.90, 2.92, 2.87
2     +1.55 dBm    2.78, 2.83, 2.73        +1.50 dBm    2.84, 2.88, 2.80
3     +1.60 dBm    2.76, 2.82, 2.70        +1.57 dBm    2.83, 2.87, 2.79
4     +1.63 dBm    2.74, 2.81, 2.68        +1.61 dBm    2.82, 2.87, 2.77
5     +1.64 dBm    2.73, 2.80, 2.66        +1.63 dBm    2.81, 2.86, 2.76
6     +1.63 dBm    2.73, 2.80, 2.65        +1.61 dBm    2.81, 2.86, 2.75
7     +1.61 dBm    2.72, 2.80, 2.64        +1.61 dBm    2.80, 2.86, 2.75
====  ===========  ======================  ===========  ====================

The codes move IIP3 by 0.33 dB, so the trim is no lever. From code 3 up, the segment from -35 to -32 dBm lies under 2.7. The eight-code record at ss_cold and ff_hot has not been run.

Layout
------

venla_core is drawn by ``layout/venla_core.py`` (gdstk), which takes every size from ip/venla_core.sp. From the bottom: the s trunk, ST's first row, MT in two halves with CTm at the centre, ST's second row, then Mcas in five rows with CTm's cascode replica in the first, and the dr trunk. CTs fingers sit in four quarter positions among ST's, so MT, CTm, ST and CTs share one centroid. Dummies are poly lines at the row ends. A ptap strip under every row joins a vss ring. The cell is 31.6 um by 38.9 um. ``signoff run signoff/venla_core.toml`` passes DRC and LVS, and its extraction puts 205 fF of wiring on x (106 fF of it to dr), 151 fF on dr, 72 fF on s, 42 fF on ga and 24 fF on gm.

.. image:: venla_core_layout.png

Results
-------

Run: ``signoff run signoff/venla.toml`` (corners tt, ss_cold, ss_hot, ff_cold, ff_hot), extracted core unless tagged model. The small-signal rows hold at all eight codes; the two-tone rows are at the code the trim picks at tt (code 1).

=======================================  ==============  ===========================  ==========
figure                                   limit           result                       source
=======================================  ==============  ===========================  ==========
S21 at 2.44 GHz                          11 to 17 dB     12.3 (ss_hot) to 13.9 dB     extracted
S11, 2.40 to 2.48 GHz                    -8 dB           -13.3 dB worst (ff_hot)      extracted
NF, 2.40 to 2.48 GHz                     4.0 dB          2.36 dB worst (ss_hot)       extracted
NF at tt                                 3.0 dB          1.92 dB                      extracted
IIP3 at tt after trim                    -3 dBm          +1.46 dBm (code 1)           extracted
IM3 slope at tt                          2.7 to 3.3      2.77 to 2.85                 extracted
IIP3 after trim, every corner            -5 dBm          -1.75 (ff_hot) to +4.60 dBm  model
model against two-tone at tt             2 dB            0.07 dB                      both
IIP3 gain of the MGTR pair at tt         8 dB            0.49 dB, unmet               extracted
power at tt                              10 mW           5.9 to 6.0 mW                extracted
Rollett K, 0.1 to 10 GHz                 1               3.16 least (ff_hot)          extracted
abs(Delta), 0.1 to 10 GHz                1               0.993 largest (ss_cold)      extracted
start-up bias error                      2 mV            0.016 mV largest             extracted
tone gain, -35 dBm at 2.44 GHz           11 to 17 dB     12.4 (ss_hot) to 13.8 dB     extracted
trim code over 30 mismatch samples       1 to 6          unmet, see below             model
=======================================  ==============  ===========================  ==========

The least K lies at 2.51 GHz and the largest abs(Delta) at 0.1 GHz, the lowest frequency of the sweep, where both ports reflect. The model bench picks code 1 at tt, 5 at ss_cold, 4 at ss_hot, 6 at ff_cold and 7 at ff_hot, and one characterisation took 80 to 112 s inside the CI run. That whole run (``.ci/run`` on a fresh clone, 8 cores) took 21 minutes, 18 of them in the rows of signoff/venla.toml.

Over the 30 mismatch samples at tt (trim_mc), the trim picked code 7 in 16 samples, 5 in 3 and 1 in 1, and in 10 no code had its slopes in the window. ST's Vgs at code 4 averaged 359.2 mV with a sigma of 4.5 mV, and ST's current from the model's sweep matched the LNA's own within 0.017 % in every sample. The samples spread IIP3 from about -0.8 to +1.4 dBm and the slopes from 2.1 to 2.95, because the third order depends so strongly on x against MT's saturation edge (doc/failures.rst). The row trim_range stays on signoff/pending.

The crossings (``signoff run signoff/venla_crossings.toml``, extracted core) keep S21 at 12.7 dB with slow transistors at 85 C and best-case passives, and 14.3 dB with fast transistors at -20 C and typical passives (``signoff sim signoff/venla_crossings.toml sparam``).

The two-tone bench drives 2.40 and 2.48 GHz at -38, -35 and -32 dBm a tone at the trimmed code, and with auxen low at -35 and -32 dBm. It records two 12.5 ns beat periods after 30 ns on a 1 ps grid with trapezoidal integration; its floor lay 130 dB under the tones. On the extracted core a time step took 6.6 ms alone and about 14 ms inside the whole run, where each transient took about 13 minutes.

The noise figure keeps the IEEE definition at every corner. The source and load resistors are noiseless, and the source's 4kT0R at 290 K enters the formula, so a hot corner does not flatter the result.

.. image:: venla_tt.png

The plot comes from ``python3 doc/plots.py`` (broadband benches at tt, code 4, extracted core).
