VENLA datasheet
===============

VENLA is a single-ended 2.4 GHz low-noise amplifier for a Bluetooth Low Energy receiver on IHP SG13G2 sg13_lv devices. An inductively degenerated common-source stage drives a cascode into an LC load, and a capacitive tap matches the load to 50 ohm. The transconductor is a self-biased MGTR pair: MT carries 5 mA in strong inversion, and ST, twice as wide, carries 10 to 80 uA set by a 3-bit trim code. The core (MT, ST, the cascode, both control transistors and the DAC's reference) is drawn, and every figure of the LNA below comes from its extracted netlist (capacitance only), with the bias, the trim DAC and the pads as schematics. Figures tagged model come from the Volterra model. A small register, venla_trimreg, holds the trim code for the receiver's controller and goes through the kit's standard-cell flow.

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

Every figure in this datasheet is taken with vdd and vss ideal at the IP's pins, and with the 50 ohm source, the load and both pads' iovss returned to vss. Inductance shared between vss and that RF ground feeds the output back to the input and was seen to make VENLA unstable, and inductance in series with vdd was seen to take S21 under the specification's 11 dB. So vss must join the RF ground directly, and vdd needs a low impedance at 2.44 GHz at the IP's pins.

Operation
---------

iref enters at the top of a stack of CTm (one 1.6 um finger of MT) under a 1/50 replica of the cascode, so vb settles at MT's gate voltage for 100 uA a finger and MT, with 50 fingers, carries 5 mA through 30 kOhm from vb. The trim DAC sources one base unit plus one unit a code step (1 uA each) into CTs, eight 2 um fingers of ST, and ST with 80 such fingers carries ten times that. The DAC's reference is ten CTm fingers in the core, five either side of CTm, so its 1 mA follows MT's density; venla_bias cascodes it into a PMOS diode of 1000 DAC unit cells, which sets the 1 uA unit. vcas is made in venla_bias from a replica of Mcas stacked on a replica of MT at the edge of saturation (nine CTm-wide fingers at 0.85 times CTm's density), plus a resistor and a long triode device for a margin that grows when hot, so x sits about 0.41 V above s at tt. The replicas whose thresholds enter x - s, MT's current or the DAC's scale are sized for a sigma Vth of 3 mV or less (design review, finding 27), which takes 1.75 mA of bias current at tt. vcas has 20 pF of its own to ground, because Mcas's 1 pF of gate capacitance otherwise takes RF current from it.

The input resonates Lg (7.0 nH) and Ls (0.8 nH) with the gate capacitance of MT and ST and a 0.22 pF MIM capacitor from the input to s, which sets the real part to 50 ohm. The load is Ld (3.72 nH) with Mcas's drain capacitance, the drawn core's wiring on dr and the tap C1 and C2. No fixed tank capacitor is fitted.

Trim register
-------------

venla_trimreg (rtl/venla_trimreg.sv) holds the code t2 t1 t0 and auxen that drive venla_trim. The controller presents a new code on t_in and auxen_in and raises load for one clock, and all four bits change on that one rising edge. The DAC's switches are driven straight from the flip-flops, so the binary DAC never passes through a stray code on its way. Reset gives code 4 with auxen high, so ST is biased before the controller writes its trimmed code. rst_n clears the register at once, and its release goes through a two-stage synchroniser, so loads count again from the third rising edge after rst_n rises.

=========  =========  =====  =============================================
port       direction  width  description
=========  =========  =====  =============================================
clk        input      1      controller's clock, closed at 100 MHz
rst_n      input      1      active low, asserted asynchronously
load       input      1      strobe, takes t_in and auxen_in on the rising edge
t_in       input      3      new trim code
auxen_in   input      1      new auxiliary enable
t          output     3      trim code to venla_trim (t2 t1 t0), reset value 4
auxen      output     1      auxiliary enable to venla_trim, reset value 1
=========  =========  =====  =============================================

The bench ``rtl`` (benches/rtl.py) runs two Icarus benches. tests/rtl/tb_venla_trimreg.sv compares the register with a cycle model over directed loads (every code with auxen both ways, strobes on back-to-back cycles, reset asserted in the middle of a load, a reset shorter than a cycle) and 6000 cycles of loads and resets from a fixed seed, and prints the count of mismatches. tests/rtl/tb_venla_trimreg_reset.sv starts from power-up with every input unknown, once with the clock stopped and once with it running, and counts every output bit that is X or Z during and after reset. A missing tool, a compile error or warning, or an output line that the script does not know fails the bench.

The bench ``flow`` (benches/flow.py) runs the kit's stock OpenROAD flow (ORFS, platform ihp-sg13g2, flow/venla_trimreg/config.mk) from the RTL to the routed GDS and the flow's KLayout DRC, with CORNERS = slow fast (1.08 V at 125 C, 1.32 V at -40 C), a 5 % early and late derate in the SDC, and the platform's track pitches and clock-tree limits. It prints the detailed router's DRC count, nets with antenna violations and the deck's markers as violations, and each corner's worst setup and hold slack, and fails when a report is missing or does not parse. The deck's global density and 800 um window rules are printed apart as chip_density_drc, because a 140 um block can't meet them alone and the chip's fill meets them (doc/failures.rst). The flow's own ``make lvs`` fails as installed and is not run; the Icarus benches check the logic.

Changes from the reference design
---------------------------------

The reference design (Abbasi, Sulaiman and Teymourzadeh, "High linear low noise amplifier based on self-biasing multiple gated transistors", Section II) is a PMOS MGTR cascode at 2 V in 90 nm CMOS. VENLA differs as follows.

- Supply: 2 V in the reference, 1.2 V here (1.08 to 1.32 V). The reference's control transistors sit in the sources of MT and ST as triode resistors. At 1.2 V a resistor large enough to set ST's bias leaves ST no drain headroom, feeds ST's own second-order current back at the 80 MHz difference frequency, and with its gate at vdd has almost no overdrive at 1.08 V and -20 C. So CTm and CTs are diode-connected replicas with their sources at vss, beside the devices they control, and feed the gates through 30 kOhm. Neither gate node carries DC current, so a large signal's rectified current can't shift either bias.
- Polarity: the reference's pair is PMOS, and VENLA's is NMOS, because the NMOS gives more fT for the same current and fits the NMOS degenerated cascode in 1.2 V.
- Ratio: ST is 160 um wide (80 fingers of 2 um) against MT's 80 um (50 fingers of 1.6 um), both 0.13 um long, and ST carries 10 to 80 uA against MT's 5 mA, 0.2 to 1.6 % of it. At that density ST sits on the rising flank of its own g3, so the code still moves ST's g3. The ratio came from gm/ID tables at 1.2 V (``make sizing``).
- Body connections: the kit's lv NMOS sits in the common p-substrate unless an isolated p-well is drawn, and none is, so CTm and CTs have their bodies at vss. The reference tied the body of ST's control transistor to the low rail to raise its resistance through the body effect. With the sources of CTm and CTs at vss as well, the body connection changes nothing here, and the DAC's trim current takes that role.

Noise
-----

The noise bench keeps the IEEE definition at every corner. The source and load resistors are noiseless, and the source's 4kT0R at 290 K enters the formula, so a hot corner does not flatter the result. The model's NF (venla/nf.py) follows the reference's effective-gm expression (equations 8 to 11) with the effective gm of the inductively degenerated stage, fT,eff of the whole gate node as the AC run shows it behind Lg, the pad as a shunt across the source, the coils' losses, Rm, Ra, the cascode and the load, and gamma read from the kit's own drain noise of each device (0.83 for MT, 0.60 for ST and 0.87 for Mcas at tt). Both columns below come from the CI run of ``signoff run signoff/venla.toml`` on the final sources, at the code that the trim picks at each corner; the bench's figure is its worst over 2.40 to 2.48 GHz at that code.

=======  ====  ===================  ===================
corner   code  model NF (model)     noise bench (extracted)
=======  ====  ===================  ===================
tt       7     1.97 dB              1.93 dB
ss_cold  5     1.74 dB              1.68 dB
ss_hot   6     2.45 dB              2.36 dB
ff_cold  7     1.59 dB              1.62 dB
ff_hot   7     2.21 dB              2.26 dB
=======  ====  ===================  ===================

The model lies within 0.09 dB of the bench either way. Its terms are less close than its total, because MT's term reads high and the cascode's low (doc/failures.rst, "Noise figure of the model"). The noise bench prints every device's share once, at tt, at code 4 and 2.44 GHz (venla/noise.py). Each figure is the NF that the item would give alone, beside the budget of the architecture and the model's term at the trim's code 7 in the same run.

===================================  ======  =====================  ==============
item                                 budget  noise bench, code 4    model, code 7
===================================  ======  =====================  ==============
MT, from fT,eff of the gate node     1.4 dB  0.57 dB (extracted)    0.72 dB
Lg                                   0.9 dB  0.94 dB (extracted)    0.94 dB
ST                                   0.2 dB  0.02 dB (extracted)    0.03 dB
Ls, Rm, Ra, control transistors      0.2 dB  0.15 dB (extracted)    0.20 dB
cascode and load                     0.3 dB  0.38 dB (extracted)    0.26 dB
input pad                            none    0.15 dB (extracted)    0.15 dB
total                                2.6 dB  1.90 dB (extracted)    1.97 dB
===================================  ======  =====================  ==============

Lg's loss is the largest single item, at 44 % of the excess noise, and MT comes second at 25 %. The control transistors and the DAC's reference add nothing measurable at 2.44 GHz, because Cvb and Cva hold their gates and Rm and Ra isolate them. The bias, the DAC and the bench's iref mirror add under 0.001 dB.

.. image:: venla_tt.png

The plot comes from ``python3 doc/plots.py`` (broadband benches at tt, code 4, extracted core).

Model and trim
--------------

The Volterra model (venla/model.py) reads one characterisation of the whole LNA at the corner (venla/characterise.py). In one ngspice session it takes the operating point at every code, AC runs from the 50 ohm source and from a test current into each node where a transistor acts, and DC sweeps of the LNA's own MT, ST and Mcas with their nodes held by sources that ``alter`` switches in. Each device is a polynomial in vgs, vds and vbs with its terminal charges, and the model sums the nonlinear currents order by order to the fifth, which is the reference's epsilon = g3 - g_OB (equations 2 to 5) generalised to three devices and their drain voltages. It prints every term, and the bench ``model`` runs it at every corner.

The trim procedure (venla/trim.py) reads va at every code, predicts each code, and picks the best IIP3 among codes whose fit and both IM3 segment slopes lie in a window guarded by the model's own slope error. Both IM3 products, the lower at 2 f1 - f2 and the upper at 2 f2 - f1, are predicted and measured at every level: IIP3 and the slope rule are the worse product's, the one with the lower IIP3 at -35 dBm, and the other product's IIP3, slopes and IM3 at each level are printed beside it (venla/iip3.py, the twotone, eight_codes and model benches). The guard is the smallest and the largest signed slope error, two-tone minus model, over every code of this circuit's recorded eight-code sweeps, taken off 2.7 and 3.3 (``python3 sizing/slope_guard.py``). Near a deep null the best predicted IIP3 and the steepest slope rise together, so the pick sits at the window's edge and needs that guard even when the model is good. With Mcas fitted to degree 7 over +-40 mV of its vgs (doc/failures.rst, "Mcas fit") the model lies within 0.19 dB and 0.026 in slope of the extracted eight-code sweep at tt, reading the slopes low by 0.006 to 0.026 (doc/records/model_record_eight_codes_tt.txt, model beside the extracted two-tone), so the trim holds predicted slopes to 2.694 to 3.274. The fixed 0.11 that it took off before was set when the model read the slopes high, and would now take the slopes too far down.

The model was checked against two-tone transients of the same configurations (``make model-cases``, extracted core at tt, with Mcas's fit as it stands; doc/records/model_null_try_2.txt; IIP3 at -35 dBm, model against transient):

===================================  ========================  ========================
case                                 model                     transient
===================================  ========================  ========================
LNA, codes 0, 4 and 7                +1.14, +1.63, +1.69       +1.30, +1.81, +1.87
LNA, auxen low                       +0.75                     +0.89
x held by a source, codes 0, 4, 7    +4.63, +3.48, +2.73       +4.62, +3.43, +2.69
x held, auxen low                    +3.37                     +3.39
va forced 0.28 to 0.50 V (8 points)  +0.96 to +1.69            +1.13 to +1.87
vcas +0.1 and +0.2 V, auxen low      -0.76, -2.66              -0.79, -2.71
===================================  ========================  ========================

Every case lies within 0.19 dB, and in the LNA's own configurations the slopes within 0.04. With vcas held 0.2 V high, where dr's swing compresses the upper segment to 1.6 to 1.8 dB/dB, the model reads that segment 0.17 to 0.28 high, because orders above the fifth matter there. On the circuit as built ST's g3 cancels MT's g3 and more, but the rest of the third order lies about 130 degrees from it, so no code reaches a null (doc/failures.rst, "A trim that does not move IIP3"; doc/records/attempt_as_built_centred.txt, model).

Trim codes at tt
----------------

``make eight-codes`` (extracted core, tt, two-tone at 1 ps): every code's IIP3 at -35 dBm, for each IM3 product with its slopes (fit, -38 to -35 dBm, -35 to -32 dBm), beside the model's figure for the worse product (the model as it stands, rerun on that run's configuration: doc/records/model_record_eight_codes_tt.txt). The upper product is the worse one at every code, so it gives IIP3 and the slope rule. The trim picked code 7, the best code.

====  =============================  =============================  =====================
code  upper product, two-tone        lower product, two-tone        worse product, model
====  =============================  =============================  =====================
0     +1.29 dBm, 2.94 2.94 2.95      +2.67 dBm, 2.65 2.77 2.53      +1.14 dBm, 2.92
1     +1.51 dBm, 2.92 2.92 2.91      +3.11 dBm, 2.59 2.73 2.44      +1.35 dBm, 2.90
2     +1.65 dBm, 2.90 2.90 2.89      +3.45 dBm, 2.53 2.70 2.36      +1.48 dBm, 2.88
3     +1.75 dBm, 2.88 2.89 2.87      +3.69 dBm, 2.48 2.68 2.29      +1.57 dBm, 2.87
4     +1.81 dBm, 2.87 2.88 2.85      +3.87 dBm, 2.44 2.66 2.23      +1.63 dBm, 2.85
5     +1.85 dBm, 2.85 2.88 2.83      +3.99 dBm, 2.41 2.64 2.19      +1.67 dBm, 2.84
6     +1.86 dBm, 2.85 2.87 2.82      +4.06 dBm, 2.39 2.63 2.15      +1.68 dBm, 2.83
7     +1.87 dBm, 2.84 2.87 2.81      +4.09 dBm, 2.37 2.62 2.13      +1.69 dBm, 2.82
====  =============================  =============================  =====================

The codes move IIP3 by 0.58 dB, so the trim is no lever, and the model lies within 0.19 dB of the two-tone figure at every code. The lower product stands 1.4 to 2.2 dB higher, and its segment from -35 to -32 dBm falls from 2.53 to 2.13 as ST's current grows, out of the window; the rule holds it on the upper product, whose segments stay in 2.81 to 2.95. The candidates for a transconductor whose codes do move IIP3, and why none is taken yet, are in doc/failures.rst ("The next transconductor on the model").

.. image:: venla_codes.png

The plot comes from ``make doc/venla_codes.png`` (doc/plot_codes.py), which reads the table that ``make eight-codes`` writes to doc/records (doc/records/eight_codes_tt.csv, made by ``make eight-codes CORNER=tt`` in 36 minutes on 6 cores). The eight-code record of the circuit as built has been run at tt only. Its model columns, and so the plot's model curve, come from the model before Mcas's fit was mended, 0.06 to 0.11 dB above the column in the table.

Half-step check
---------------

``make half-step`` (extracted core, tt, run before the bias replicas were resized and not since) reran the trimmed code of that circuit, 1, at the two-tone bench's 1 ps step and at 0.5 ps. IM3 moved by 0.006 dB at most, against the 0.3 dB that the two-tone bench allows, and IIP3 read +1.461 and +1.462 dBm with a slope of 2.808 and 2.807. The floor lay 130.1 dB under the tones at both steps. The run took 29 minutes on 3 cores.

=======  ==============================  ==============================
level    lower IM3, 1 ps / 0.5 ps        upper IM3, 1 ps / 0.5 ps
=======  ==============================  ==============================
-38 dBm  -104.858 / -104.859 dBm         -103.032 / -103.025 dBm
-35 dBm  -96.747 / -96.745 dBm           -94.481 / -94.482 dBm
-32 dBm  -89.773 / -89.770 dBm           -86.184 / -86.186 dBm
=======  ==============================  ==============================

Range crossings
---------------

``make crossings`` ran the shortest bench of each block at slow and cold (ss_cold, 1.08 V, -20 C) and at fast and hot at 1.08 V (ff_hot with vdd at 1.08 V), with the extracted core. The LNA's shortest row bench is sparam, the core's is core_dc, the bias is judged by startup and the DAC by power, which steps all eight codes. Every row held at both crossings.

=================================  ==================  ==================
figure                             ss_cold             ff_hot at 1.08 V
=================================  ==================  ==================
S21 at 2.44 GHz                    13.40 to 13.52 dB   12.73 to 12.87 dB
S11 worst over the band            -17.5 dB            -13.6 dB
power                              6.74 to 6.79 mW     7.08 to 7.16 mW
start-up bias error (worst)        0.0004 mV           0.0005 mV
MT current (core_dc)               4.73 mA             4.99 mA
=================================  ==================  ==================

The record is doc/records/crossings.txt (``make crossings``, 4.6 minutes). The same target runs the headroom deck on the schematic core (it probes devices by their schematic names). MT keeps 122.5 mV of Vds - Vdsat at ss_cold against its 137 mV margin, and 140 mV at ff_hot and 1.08 V against 174 mV; ``make headroom`` gives 145 mV at ss_hot against 173 mV (doc/records/headroom_ss_hot.txt). These stay on signoff/pending with the rest of finding 15. The vcas generator's feed falls 31 mV into triode at ss_cold, by design. The passives-against-transistors crossings are in signoff/venla_crossings.toml and run in CI (below).

Layout
------

venla_core is drawn by ``layout/venla_core.py`` (gdstk), which takes every size from ip/venla_core.sp. From the bottom: the s trunk, ST's first row, MT in two halves with CTm at the centre between the two halves of the DAC reference, ST's second row, then Mcas in five rows with CTm's cascode replica in the first, and the dr trunk. CTs fingers sit in four quarter positions among ST's, so MT, CTm, the DAC reference, ST and CTs share one centroid. The reference's drain, ref, leaves on Metal4 to the left. Dummies are poly lines at the row ends. A ptap strip under every row joins a vss ring. The cell is 37.8 um by 38.9 um (``make layout``). ``signoff run signoff/venla_core.toml`` passes DRC and LVS, and its extraction (as served to the trim_mc bench, tt) puts 198 fF of wiring on x (101 fF of it to dr), 148 fF on dr, 71 fF on s, 43 fF on ga, 26 fF on gm and 8 fF on ref.

.. image:: venla_core_layout.png

Planted faults
--------------

Each fault is a patch that ``signoff run`` applies to a copy of the project, and each was caught in the CI run above.

====================  ============================================  ===========================================
fault                 slip                                          caught by
====================  ============================================  ===========================================
margin_typed_long     vcas margin resistor typed 100 um, not 10     iip3_model: no code's predicted slopes lie in the window, so the model prints no IIP3 at any corner
cm_typed_small        Cm typed 5.8 um square, not 58 um             s21: 4.5 to 7.5 dB
vb_via_missing        Via3 from the vb port to its strap left out   LVS of venla_core: vb lacks CTm
reset_code_reversed   reset code written 3'b001, code 4 reversed    logic_bench: 1549 mismatches against the model
====================  ============================================  ===========================================

Results
-------

Run: ``signoff run signoff/venla.toml`` inside ``.ci/run`` on a fresh clone (corners tt, ss_cold, ss_hot, ff_cold, ff_hot), extracted core unless tagged model or logic. The small-signal rows hold at all eight codes, and the two-tone rows are at the code the trim picks at tt (code 7). The register's rows come from its benches, which have no process corner, and from the flow's own slow and fast corners.

=======================================  ==============  ===========================  ==========
figure                                   limit           result                       source
=======================================  ==============  ===========================  ==========
S21 at 2.44 GHz                          11 to 17 dB     12.3 (ss_hot) to 13.8 dB     extracted
S11, 2.40 to 2.48 GHz                    -8 dB           -13.2 dB worst (ff_hot)      extracted
NF, 2.40 to 2.48 GHz                     4.0 dB          2.37 dB worst (ss_hot)       extracted
NF at tt                                 3.0 dB          1.93 dB                      extracted
IIP3 at tt after trim                    -3 dBm          +1.87 dBm (code 7)           extracted
IM3 slope at tt                          2.7 to 3.3      2.82 to 2.87                 extracted
IIP3 after trim, every corner            -5 dBm          -2.26 (ff_hot) to +4.64 dBm  model
model against two-tone at tt             2 dB            0.18 dB                      both
IIP3 gain of the MGTR pair at tt         8 dB            0.98 dB, unmet               extracted
power at tt                              10 mW           7.85 to 7.92 mW              extracted
Rollett K, 0.1 to 10 GHz                 1               3.24 least (ff_hot)          extracted
abs(Delta), 0.1 to 10 GHz                1               0.993 largest (ss_cold)      extracted
start-up bias error                      2 mV            0.0009 mV largest            extracted
tone gain, -35 dBm at 2.44 GHz           11 to 17 dB     12.3 (ss_hot) to 13.7 dB     extracted
trim code over 30 mismatch samples       1 to 6          unmet, see below             model
model NF, every corner                   none            1.59 (ff_cold) to 2.45 dB    model
register against its model               0 failures      0 of 15720 checks            logic
register outputs unknown after reset     0               0 of 96 samples              logic
register's routing and DRC violations    0               0                            flow
register's setup slack, slow and fast    0 ns            +3.30 and +4.19 ns           flow
register's hold slack, slow and fast     0 ns            +0.25 and +0.08 ns           flow
=======================================  ==============  ===========================  ==========

The least K lies at 2.51 GHz and the largest abs(Delta) at 0.1 GHz, the lowest frequency of the sweep, where both ports reflect. The model bench picks code 7 at tt, 0 at ss_cold, 6 at ss_hot, 7 at ff_cold and 7 at ff_hot, and one characterisation took 59 to 104 s inside the CI run. That whole run (``.ci/run`` on a fresh clone, 8 cores, empty HOME) took 16.8 minutes: 12.9 in the rows of signoff/venla.toml, 3.1 in its three planted faults (the layout fault runs in signoff/venla_core.toml), and under 1 in the other two configurations.

Over the 30 mismatch samples at tt (trim_mc), the trim picked code 7 in 17 samples, 5 in 5, 0 in 3 and 1, 2, 3, 4 and 6 once each, so 10 of 30 lie in codes 1 to 6, and every sample had a qualifying code. MT's x - s at code 4 spread from 369.5 to 437.1 mV (mean 410.8 mV, sigma 17.5 mV) and the DAC unit from 0.80 to 1.01 uA (mean 0.92 uA, sigma 6.5 %). ST's Vgs at code 4 averaged 358.5 mV with a sigma of 3.3 mV, and ST's current from the model's sweep, which reads ST's own drain current, matched the LNA's own within 0.019 % in every sample. The pick follows x - s: every sample under about 410 mV picks code 7. x - s spreads that far although every replica in its path has a sigma Vth of 3 mV or less, because the edge generator amplifies their thresholds (doc/failures.rst, "Bias replicas sized for mismatch"). The row trim_range stays on signoff/pending.

The crossings (``signoff run signoff/venla_crossings.toml``, extracted core) keep S21 at 12.7 dB with slow transistors at 85 C and best-case passives, and 14.3 dB with fast transistors at -20 C and typical passives (``signoff sim signoff/venla_crossings.toml sparam``).

The two-tone bench drives 2.40 and 2.48 GHz at -38, -35 and -32 dBm a tone at the trimmed code, and with auxen low at -35 and -32 dBm. It records two 12.5 ns beat periods after 30 ns on a 1 ps grid with trapezoidal integration; its floor lay 125.5 dB under the tones. At tt, code 7, the upper product gives the figure, +1.87 dBm with slopes 2.84 (fit), 2.87 and 2.82 (segments); the lower product gives +4.09 dBm with slopes 2.37, 2.62 and 2.13, out of the window, which the rule leaves aside because it is not the worse one. With auxen low the upper product gives +0.89 dBm and the lower +2.02 dBm. On the extracted core a time step took 6.6 ms alone (an earlier measurement); inside the CI run above each transient took about 14.5 minutes (its deck written at 00:37:41 and its record closed at 00:52:09 for -35 dBm).
