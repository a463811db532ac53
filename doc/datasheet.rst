VENLA datasheet
===============

VENLA is a single-ended 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2 sg13_lv devices. An inductively degenerated common-source stage drives a cascode into an LC load, and a capacitive tap matches the load to 50 ohm. The transconductor is a self-biased MGTR pair: MT carries 5 mA in strong inversion, and ST, twice as wide, carries 50 to 190 uA set by a 3-bit trim code. All figures here are from the schematic. None comes from an extracted layout or from the model, because neither exists yet.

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

iref enters at the top of a stack of CTm (one 1.6 um finger of MT) under a 1/50 replica of the cascode, so vb settles at MT's gate voltage for 100 uA a finger and MT, with 50 fingers, carries 5 mA through 30 kOhm from vb. The trim DAC sources 5 + 2 x code unit currents of 1 uA into CTs, eight 2 um fingers of ST, and ST with 80 such fingers carries ten times that. vcas is made in venla_bias from a replica of Mcas stacked on a replica of MT at the edge of saturation, plus a resistor and a long triode device for a margin that grows when hot, so x sits 0.42 V above s at tt. vcas has 20 pF of its own to ground, because Mcas's 1 pF of gate capacitance otherwise takes RF current from it.

The input resonates Lg (8 nH) and Ls (0.7 nH) with the gate capacitance of MT and ST and a 0.22 pF MIM capacitor from the input to s, which sets the real part to 50 ohm. The load is Ld (4.1 nH) with Mcas's drain capacitance and the tap C1 and C2. No fixed tank capacitor is fitted, because Mcas's drain alone tunes Ld to 2.44 GHz.

Changes from the reference design
---------------------------------

The reference design (Abbasi, Sulaiman and Teymourzadeh, "High linear low noise amplifier based on self-biasing multiple gated transistors", Section II) is a PMOS MGTR cascode at 2 V in 90 nm CMOS. VENLA differs as follows.

- Supply: 1.2 V. The control transistors in the sources of the reference leave the auxiliary transistor no drain headroom here, so they are diode-connected replicas with their sources at vss, feeding the gates through 30 kOhm.
- Polarity and ratio: both transistors are NMOS, because the NMOS gives more fT for the current. ST is 160 um against MT's 80 um, at 1 to 3.8 % of MT's current.
- Body connections: the kit's lv NMOS sits in the common p-substrate, so CTm and CTs have their bodies at vss. With their sources at vss too, the body effect that the reference used to set its control resistance does nothing here, and the trim current takes its place.

Results
-------

Runs: ``signoff run signoff/venla.toml`` (corners tt, ss_cold, ss_hot, ff_cold, ff_hot) and ``signoff run signoff/venla_crossings.toml`` (ff at -20 C with typical and worst-case passives, ss at 85 C with typical and best-case passives). Schematic, every trim code for the small-signal rows.

=======================================  ==============  ===================
figure                                   limit           schematic
=======================================  ==============  ===================
S21 at 2.44 GHz                          11 to 17 dB     12.6 to 15.0 dB
S11, 2.40 to 2.48 GHz                    -8 dB           -15.8 dB worst
NF, 2.40 to 2.48 GHz                     4.0 dB          2.37 dB worst
NF at tt                                 3.0 dB          1.91 dB
IIP3 at tt, code 4                       -3 dBm          +2.9 dBm
IM3 slope at tt, code 4                  2.7 to 3.3      2.82 to 2.87
IIP3 gain of the MGTR pair at tt         8 dB            2.2 dB
power at tt                              10 mW           5.9 mW
Rollett K, 0.1 to 10 GHz                 1               4.06 least
abs(Delta), 0.1 to 10 GHz                1               0.993 largest
=======================================  ==============  ===================

The two-tone bench drives 2.40 and 2.48 GHz at -38, -35 and -32 dBm a tone with code 4, and with auxen low at -35 and -32 dBm. It records two 12.5 ns beat periods after 30 ns on a 1 ps grid with trapezoidal integration, and its numerical floor lay 125.8 dB under the tones at tt. One time step of the whole LNA took 2.5 ms and each transient about 2.5 minutes when the bench ran alone (``signoff sim signoff/venla.toml twotone --corner tt``). Inside the whole CI run, beside the other benches, a step took about 4.9 ms and the bench about 4.7 minutes. The IM3 slope is printed three times, for the fit over the three levels and for each pair of neighbouring levels, and all three are held to 2.7 to 3.3, so an IM3 null at the middle level can't pass.

The noise figure keeps the IEEE definition at every corner. The source and load resistors are noiseless, and the source's 4kT0R at 290 K enters the formula, so a hot corner does not flatter the result.

.. image:: venla_tt.png

The plot comes from ``python3 doc/plots.py`` (broadband benches at tt, code 4, schematic).
