Design failures
===============

Each note gives what failed, why, and what was done. Figures are from the schematic at tt unless a corner is named.

ST on its g3 plateau
--------------------

The first ST was 80 um at 0.2 to 0.62 mA. Its g3 was flat there (69 to 78 mA/V3), because in this kit's PSP model g3 of an sg13_lv NMOS rises only up to about 0.6 uA/um and then stays level. The eight codes moved IIP3 by less than 1 dB. We doubled ST to 160 um and moved its current down to 50 to 190 uA (K = 10, DAC base 5 and LSB 2 units), which raised IIP3 at the best code from 1.0 to 2.9 dBm (signoff sim twotone, tt). The codes still span the knee of g3 rather than its rising flank.

A trim that does not move IIP3
------------------------------

The Volterra model (``python3 -m venla.model`` on the model bench's characterisation at tt, schematic) splits the IM3 of the circuit as built into its terms. Each term is given as the IIP3 it would set alone and its phase against MT's g3, at code 4:

====================  ===========  =========
term                  IIP3 alone   phase
====================  ===========  =========
MT's g3               +9.5 dBm     0 deg
MT's Vds cross terms  +4.8 dBm     -12 deg
MT's g_OB             +4.2 dBm     -25 deg
ST's g3               +2.4 dBm     -180 deg
ST's charges          +5.7 dBm     +57 deg
cascode node          +0.2 dBm     -141 deg
====================  ===========  =========

MT's g3 is the smallest of its own terms. What ST has to cancel is mostly MT's dependence on its drain voltage (x swings by about 0.45 of MT's vgs, because Mcas's gm is only 2.2 times MT's) and the second-order products mixed again at x and at the gates. That rest lies about 146 degrees from ST's g3, not 180, so no g3 of ST can cancel it. IM3 is linear in ST's g3 term, and the best that any ST g3 could give is +3.1 dBm, against +2.9 dBm at code 4 (``python3 sizing/variants.py as_built``). The codes move IIP3 over +2.55 to +3.04 dBm. The eight-code two-tone sweep therefore has no peak with codes 0 and 7 3 dB under it, and the stretch row mgtr_gain stays unmet.

Three remedies were tried on the model at tt, schematic, each with ``python3 sizing/variants.py NAME`` (a copy of the project with a few netlist edits, then the model, sparam and noise benches). None made the trim a lever without losing a binding row, so the transconductor stays as built.

1. A longer MT (``mt_l018``, ``mt_l020``: MT and CTm at 0.18 or 0.2 um). The vcas generator's replica of MT is still 0.13 um, so x - s also fell, from 0.416 to 0.356 V. The rest turns to 172 to 175 degrees from ST's g3, so a null exists, but MT's larger Vds and g2 terms make it 2.4 to 3.5 times ST's g3 at the codes, beyond ST's plateau. IIP3 fell to -0.3 dBm at code 4 (-0.8 dBm with 0.2 um), with NF 2.06 dB and S21 13.3 dB.
2. A wider ST on top of the longer MT (``mt_l018_st320``, ``mt_l018_st440``, ``mt_l018_st560``). ST's own charges and g2 grow with it, so the g3 needed grows too (1.6 to 2.0 times what the codes give at 320 um), and the null stays out of reach. ST's overlap capacitance lowers fT of the gate node: S21 fell to 11.1, 9.6 and 8.4 dB, S11 to -7.6, -5.9 and -4.9 dB, and NF rose to 2.5, 3.0 and 3.4 dB. IIP3 rose to +3.0, +5.3 and +7.2 dBm only as the gain fell, and stayed flat over the codes.
3. MT's operating point against its drain voltage: x - s moved by the vcas generator's margin resistor (``x_low``, ``x_high``: 0.357 and 0.483 V against 0.416 V), MT's finger width (``mt_finger_1u3``, ``mt_finger_2u0``, ``mt_finger_2u4``), and a lower x with a 240 um ST (``x_8_st240``, ``x_10_st240``). A lower x or a lower MT density turns the rest toward 170 to 177 degrees but makes it larger (ST's g3 needed 2.5 to 8 times over), and costs MT the headroom of review finding 15. A higher x or a denser MT turns it away (117 to 136 degrees) and takes the slopes out of 2.7 to 3.3. The best of these, ``x_10_st240``, gives +4.4 dBm at code 4 with slopes 3.04 to 3.08, S21 13.1 dB, S11 -11.3 dB and NF 2.05 dB, but it is flat over the codes (+4.1 to +4.6 dBm) and moves MT 17 mV closer to triode.

A Mcas of 0.18 um (``mcas_l018``) raised IIP3 at -35 dBm to +5.3 dBm by a near null of the third order, but the slopes then read 2.30 to 4.22, so no code qualifies. A PMOS that bled 2.5 or 5 mA into x to raise Mcas's gm (a scratch copy of the top level, not kept) pushed x down, put MT near triode, and gave -5.1 and -10.2 dBm.

Best figures, as built: IIP3 +3.04 dBm at code 2 (model) and mgtr_gain 2.15 dB (twotone, tt, schematic). A trim that moves IIP3 in this kit needs a cascode node whose swing does not reach MT's drain (a much larger cascode gm), which the power budget does not allow with this topology.

vcas decoupling
---------------

The bias block's own 4 pF left vcas at about 16 ohm at 2.44 GHz. Mcas's 1 pF of gate capacitance took RF current through it, which cost 1.2 dB of gain and 1.6 dB of IIP3 against a run with 1 nF on vcas (scratch runs of the twotone deck at code 2). A 20 pF MIM capacitor from vcas to vss in the top level fixed it.

Load tank tuned low
-------------------

With Ld at 3 nH and a 0.5 pF tank capacitor the gain peaked at 2.35 GHz, because Mcas's 800 um drain adds more capacitance than estimated. The fixed tank capacitor was removed and Ld raised to 4.1 nH, with C2 at 1.9 pF to set S21 near 14 dB. The peak is now at 2.42 GHz.

Headroom at 1.08 V
------------------

At ss_cold and ss_hot the vcas generator's 4 uA source falls into triode, vcas sits only 0.11 V under vdd, and MT keeps 123 mV of Vds - Vdsat at ss_cold where 4kT/q + 50 mV is 137 mV, and 150 mV at ss_hot against 173 mV (``make headroom``, after the benches' iref mirror was mended). Every row still holds at those corners. Open.

Lengthening the margin resistor alone, so that x rises and nothing else moves, shows the conflict on the model (``signoff sim signoff/venla.toml model`` on scratch copies of venla_bias, extracted core). At ss_cold, x - s of 368, 377, 385 and 397 mV leaves MT 14 mV short, 4 mV short, 4 mV over and 16 mV over its margin, and the trim keeps codes 5, 1, 0 and then none in the slope window. At ss_hot, 418, 426, 434 and 444 mV leave MT 23, 15 and 7 mV short and 3 mV over, and from 434 mV no code's slopes lie in 2.7 to 3.3. A PMOS feed can't hold vcas there either: in weak inversion its Vdsat stops near 4kT/q, 124 mV at 85 C, while 117 mV is left under vdd once MT's margin is met. A generator with a resistor pull-up and an NMOS pull-down that holds an Mcas replica at a set current met the margin at ss_cold and ss_hot (+20 and +12 mV) with x at tt unchanged and the model at tt at +1.54 dBm, but it left no code in the slope window at either slow corner, so it was not taken. On the way, narrow reference slices moved their ratio to CTm by 7.5 % over process, a sink cascoded like CTm's settled into an all-off state at ss_cold, and a floating sink drain stopped the characterisation's operating point when vcas was held at 0. The headroom needs the transconductor and the trim redone together with the bias. ``make crossings`` later found the same shortfall at fast and hot with vdd at 1.08 V: MT keeps 164 mV against the 174 mV it needs at 85 C (headroom deck, schematic core), though every row held there.

A fourth attempt came with the resized bias replicas (below). The margin's two parts were swept together on the headroom deck (``make headroom`` at ss_cold and ss_hot, and ``signoff sim signoff/venla.toml headroom --corner ff_hot --at vdd=1.08 --schematic``, schematic core, code 7). With the triode part at 14 fingers of 3.2 um and the flat part 10 um long, MT keeps 145, 179 and 187 mV at ss_cold, ss_hot and ff_hot at 1.08 V, over its 137, 173 and 174 mV, but the model bench at ss_hot (``signoff sim signoff/venla.toml model --corner ss_hot --schematic`` on a copy) then finds no code whose slopes lie in the window: every code's fit reads 2.0 to 2.6 once the bias is taken off. The same happens with x only 15 mV above the old one (24 fingers, 11.5 um: 141, 165 and 162 mV). The bias kept (28 fingers, 10 um) leaves 122.5, 145 and 140 mV, x about where it stood before, and codes 0 to 2 in the window at ss_hot on the schematic. The headroom still waits for a transconductor whose slopes hold with MT further from its edge.

DAC span from a g3 ratio
------------------------

``make sizing`` looked for the ST current at which g3_ST over abs(g3_MT) equals its value at the tt optimum (4.8), at every corner. The ratio is out of reach at ss_cold, ss_hot and ff_hot, because the optimum sits far above plain g3 balance (g_OB and the cascode node add their own third order). The DAC span therefore comes from the tt two-tone optimum only, and its corner spread waits for the Volterra model.

Noise bench read one code
-------------------------

The first noise bench selected the plot noise1 after each analysis, which stays the code 0 spectrum, so it printed code 0's NF eight times. It now destroys the noise plots after each code. Code 0 has the highest NF, so the worst figures did not change.

Model without the terminal charges
----------------------------------

A Volterra model built on the drain currents alone read 2.2 dB low at code 4 against the two-tone bench. The cascode node's term is a near cancellation of Mcas terms of +9 dBm and more, and the currents of the nonlinear gate-source charge at x are as large as what is left. The model now integrates each device's gate, drain and source charges from the capacitances that the sweeps read, and every validation case lies within 0.22 dB of its transient (``make model-cases`` on the schematic at tt, before the layout was in).

Mcas fit
--------

Fitted over +-80 mV of Vgs in moderate inversion, the cascode term moved between +0.3 and +3.5 dBm with the fit's settings. The sweep now covers +-40 mV at 8 mV steps and Vds +-0.3 V, and g3 moves by less than 3 % when the window shrinks. Widening the Vds window to +-0.45 or +-0.6 V, to cover dr's swing at -32 dBm, bent the fit through Mcas's triode edge at 1.08 V: the ss_hot slopes read 1.1 to 2.4 and ss_cold's 3.5 to 3.7 (model bench, extracted core). The window stays at +-0.3 V, and the trim takes the model's slope bias into account (below).

The sink candidate's null (``xsink_06m_l018_st256_c2_18``) showed that the fit still took in too much of Mcas's gate. Its vgs is vcas - x, and the sweep's +-40 mV of vcas and +-20 mV of x gave the fit +-60 mV of vgs in moderate inversion, where Mcas's sixth and seventh orders are large. A fifth-degree fit folded them into g4 (2.6 against 4.4 A/V4 from a degree-9 fit), g5 and the vgs-vds cross terms. Against the eight-code two-tone sweeps at tt, the model read the candidate's IIP3 up to 1.24 dB low and its slopes up to 0.21 low at codes 2 to 7, so the trim picked the null, whose slope failed. On the circuit as built it read the slopes 0.04 to 0.06 high, about half of the 0.11 that the trim takes off. MT's and ST's gate windows and degrees, the first suspects, moved the candidate's figures by 0.02 dB and 0.01. The fit now takes Mcas's vgs within +-40 mV, about x's peak swing at -32 dBm, at degree 7 in vgs and in total, so those orders have terms of their own. The model then lies within 0.16 dB and 0.025 in slope of the candidate's two-tone at every code, and within 0.19 dB and 0.026 of the circuit as built's at tt (doc/records/model_null_try_1.txt and model_null_try_2.txt, ``python3 sizing/model_record.py``). The trim's bias of 0.11 is now too large: at tt it takes codes 6 and 7 out of the window, and the pick moves from code 7 to code 5.

Operating point with x held
---------------------------

With x held by a source at its own voltage and ST off, the source carries almost no current, and an absolute tolerance of 1e-15 A (1e-12 with ST off) never settled, so ngspice fell back to a transient operating point. The characterisation runs at abstol 1e-11, and the validation script refuses a run whose log shows a transient operating point.

Layout of venla_core
--------------------

The layout script met these faults on its way to a clean DRC and LVS (``signoff run signoff/venla_core.toml``):

- The substrate ring's contacts overlapped the ptap strips' and merged into bar contacts. The strip contacts now stop 0.18 um short of the ring.
- The Metal2 gate strap of CTm and CTs was missing, leaving Via1 and Via2 without Metal2.
- Dummy transistors with their gate on the end net were not dropped by LVS, and Magic then counted each net's diffusion a second time (about 0.2 pF of false junction on x and on dr). The dummies are poly lines on the field, tied to the ptap, so the end fingers' diffusion edges are not matched to the inner ones.
- The first extraction put 285 fF on x, 175 fF of it to dr. Narrower strips, shorter buses and 0.8 um between the x and dr straps brought it to 205 fF, 106 fF of it to dr, 78 fF of which is Mcas's own finger strips.
- Too few Via2 carried MT's 5.5 mA at x. The script now asserts the kit's current-density limits on every strip, via and strap.

Extracted core detunes the LNA
------------------------------

With the extracted core in place of the schematic and its estimated wire loads, S21 peaked at 2.325 GHz and read 12.7 dB at 2.44 GHz, with S11 at -12.7 dB (broadband bench, tt). The 151 fF of wiring on dr and the 106 fF from x to dr pulled the tank down, and the gate wiring the match. Lg, Ls and Ld went from 8, 0.7 and 4.1 nH to 7.0, 0.8 and 3.72 nH, which gives S21 13.7 dB and S11 -15.8 dB at tt. The extracted cascode node costs IIP3: +1.6 to +1.8 dBm at tt against +2.9 dBm on the schematic (scratch two-tone runs at -35 dBm, model bench).

Trim picked a code whose slope failed
-------------------------------------

On the extracted core the trim picked code 3, predicted at a fit of 2.790 with segments 2.842 and 2.739, and the twotone bench measured 2.726, 2.801 and 2.651, so iip3_slope failed (``signoff sim signoff/venla.toml twotone --corner tt``). The model's slopes read high, never low, by up to 0.18 on the schematic and 0.04 to 0.11 here (the eight-code sweep at tt, ``make eight-codes``). The trim procedure now takes 0.11 off each predicted slope before it holds them to 2.7 to 3.3. The DAC step went from two units to one, so the codes put ST at 10 to 80 uA, where the slopes lie higher, and its base from five units to one. The fixed 0.11 later proved to be the cascode fit's error, not the model's at large: once Mcas's fit was mended ("Mcas fit") the model read the slopes 0.006 to 0.026 low on this circuit, and 0.017 high to 0.025 low on the first sink candidate, so the trim now takes its window's edges from the recorded sweeps' own errors (venla/trim.py, SLOPE_GUARD, from ``python3 sizing/slope_guard.py``).

Bench iref mirror
-----------------

The benches' iref mirror (8 um, 1 um long) left saturation at 1.08 V with vb near 0.8 V and gave 83 uA in place of 100 uA at ss_cold, so MT ran about 17 % low at the slow corners. It is now 32 um wide.

Chip-level density in the register's DRC
-----------------------------------------

The first run of venla_trimreg through the stock flow (``signoff sim signoff/venla.toml flow``) left 13 markers in the flow's KLayout DRC, all from the deck's global density rules and its coverage rules over 800 um windows of the chip. The block is 140 um square, so it can't meet them alone, and metal fill could not reach the 35 % minimum either, because the flow has no Activ or poly fill. Metal fill was turned off, and the flow bench prints these markers apart as chip_density_drc (15 in the run with fill off), out of the count that flow_violations judges. The chip's fill meets them around the block. Routing, antenna and every other rule of the deck count in violations.

Noise figure of the model
-------------------------

The model's NF (venla/nf.py) read 1.98 dB at tt and 2.45 dB at ss_hot against the noise bench's 1.92 and 2.34 dB (model and noise benches, extracted core). The total agrees partly because two errors cancel. MT's term reads 0.73 dB against the bench's 0.56 dB, because the series loop of Lg, the gate node and Ls treats the gate node as one capacitance, while each Cgd ends on x, which swings about 1.26 times vgs, and Cgb and the wiring go to ground. A scratch AC run at tt, code 4 showed that a voltage at Ls reaches the output 0.75 times as strongly as one at Lg, where the loop says 1. The cascode's term reads 0.12 dB against 0.27 dB, because the model's C_x holds only the devices' 0.78 pF at x and leaves out the path through Cgd into the gate node. A shunt capacitance of about 207 fF on the gate node fixed the Ls term but raised MT's to 0.83 dB, and adding the Cgd path to x moved the total further from the bench, so the expression stays in its plain form. The model's NF is a design estimate, and the noise bench is the figure that the rows judge.

MT widened without its bias slices
----------------------------------

The first try of a wider MT (``python3 sizing/variants.py mt_f3u0_bias_unscaled``, 3 um fingers, CTm one finger as before) kept the devices on vb that copy CTm's density, the DAC reference and MT's edge replica, at 1.6 um fingers. vb falls as CTm's density halves, so the edge replica took x down toward MT's vdsat (first run, with the bias before its replicas were resized: x from 0.43 to 0.27 V, MT's vgs-vds cross terms at -2.2 dBm alone) and the DAC's unit current fell to about 0.4 of its value. The model gave -4.0 to -4.2 dBm over the codes (doc/records/attempt_mt_f3u0_bias_unscaled.txt, rerun on the resized bias). The fix is that both scale with CTm's finger (``main_transistor_replicas`` in sizing/variants.py), as in ``mt_f3u0``.

Bias replicas sized for mismatch
--------------------------------

Finding 27 of the design review put the trim's failures over the 30 mismatch samples on the small replicas that set x - s and the DAC's scale. They were resized for sigma Vth of 3 mV or less (W L of 1.7 um2 or more, scaled from the review's 10.8 mV for 1 x 0.13 um): the vcas generator's Mcas replica from 1 um to 14 fingers of 1 um, MT's edge replica from two 0.4 um slices to nine 1.6 um fingers, and the DAC reference from a 0.4 um slice in venla_bias to ten CTm fingers in venla_core, five either side of CTm. Each keeps the current density of the device it copies, so the bias currents grew with the areas: the DAC reference carries 1 mA, the vcas stack 0.75 mA, and the power bench reads 7.85 to 7.92 mW at tt against 5.93 to 6.00 mW before (``signoff sim signoff/venla.toml power --corner tt``). The first edge replica at the old 40 uA/um put x 70 mV low, because the old 0.4 um slices sat at a higher threshold than full-width fingers; at 0.85 times CTm's own density x returned to where it was.

The trim still misses trim_range. Over 30 samples at tt (``signoff sim signoff/venla.toml trim_mc --corner tt``, extracted core) x - s spreads from 369.5 to 437.1 mV (sigma 17.8 mV) and the DAC unit from 0.80 to 1.01 uA (sigma 6.6 %); the trim picks code 7 in 20 samples, 0 in 3, 1 in 3, 4 in 2 and 5 in 2, and every sample below about 417 mV of x - s picks 7. A scratch deck of the LNA at tt, code 4 (schematic, not kept) moved each device's gate by 5 mV, as a threshold shift would: x - s moves by 2.93 mV a mV of the edge replica's threshold, -3.56 mV a mV of the DAC reference's (its current feeds the stack) and 1.13 mV a mV of CTm's, so at their sigma of 2.8, 2.7 and 8.5 mV each adds 8 to 10 mV, about 16 mV together. The edge generator, which holds a replica of MT just under its saturation edge, amplifies every threshold in its path by up to 3.6, and CTm, one MT finger by the architecture's mirror ratio with iref at 100 uA, stays at 8.5 mV. Sizing alone can't bring x - s under the few millivolts the trim needs without milliamperes more; the generator itself has to stop amplifying thresholds, or the transconductor has to stop depending so much on x.

DAC current read from half of CTs
---------------------------------

trim_mc's first DAC unit current read 0.41 to 0.54 uA, half the design value, because the probe summed only the CTs fingers drawn with their drain on va; the extraction names half of them the other way round. The probe now takes every finger with its gate on va and va on either terminal, and reads 0.80 to 1.01 uA (tests/test_characterise.py, a case with one finger flipped).

The next transconductor on the model
------------------------------------

The fourth attempt at a trim that moves IIP3 followed the three directions of the architecture ("The next transconductor") and their combinations, 28 candidates (and one tuning check) through ``python3 sizing/variants.py NAME CORNER`` (model, sparam, noise and power benches, schematic core, all on the resized bias; one record each in doc/records/attempt_NAME.txt). The test of a lever is the model's third-order term smallest strictly inside codes 1 to 6 at tt, ss_cold and ff_hot, with S21, S11, NF, power at most 9 mW and a figure of merit no lower than the circuit's own on the same footing (7.66 dB at tt on the schematic with the resized bias, attempt_as_built.txt, whose third order is smallest at code 7).

- MT at a higher gm/ID (``mt_f3u0``, ``mt_f4u5``, ``mt_f6u0``). In sg13_lv at 0.13 um and 5 mA, MT's g3 is most negative near 1 to 1.25 um fingers and crosses zero near 2.5 um, so the wider MT of this direction has a positive g3, of ST's sign; there is no trough to cancel. All three keep the smallest third order at code 7. With ST three times wider (``mt_f3u0_st480``) it lies at code 4 at tt and 6 at ss_cold (figure of merit 10.07 dB at tt), but at ff_hot at code 7, with the rest 128 to 136 degrees from ST's g3. Six times ST (``mt_f6u0_st960``) took S21 to 8.5 dB.
- More cascode gm. A wider Mcas (``mcas_w1600``) doubled dr's capacitance and lost S21 (9.4 dB); a 0.18 um Mcas (``mcas_l018_w1100``) cut the part of x's swing that dr drives through Mcas's gds, but left IIP3 flat over codes 3 to 7 and the figure of merit at 7.21 dB. A current fed into x from vdd (``xfeed_2m``) has the wrong sign: Mcas then carries less, its gm falls to 1.6 times MT's and IIP3 to -4 dBm. The right sign is a sink out of x, here a 212 to 706 ohm rppd, linear so that it drops out of the model's fits: with 2 mA (``xsink_2m`` and the five candidates beside it) the rest turns to 164 to 180 degrees from ST's g3, but the power bench reads 10.3 to 10.6 mW at tt with the resized bias, over the specification's 10 mW. With 0.6 mA, a 0.18 um Mcas, ST 256 um and C2 18 um (``xsink_06m_l018_st256_c2_18``) the third order is smallest at code 4 at tt, 3 at ss_cold and 4 at ff_hot, power is 8.95 mW, NF 2.01 dB at tt and 2.37 dB at ff_hot, and the figure of merit 13.09 dB. The x coil was not tried.
- ST's drive made to lag (``tap_a2``, ``tap_a15``, ``tap_a17``, ``tap_a15_st320``, ``tap_a15_st440``, ``tap_a15_st440_ls05``): ST's source at the top of a tapped source coil with MT on the tap, the model extended so that ST's source may be a node of its own. The coupling is reciprocal: ST's own current reaches the input loop through Ls + M, and MT's reaction shrinks ST's term as it turns it. At a = 2 the term turns 97 degrees instead of 20 and falls 6 dB; at a = 1.5 it lies 174 to 179 degrees from the rest but halved. With ST 320 um the smallest third order lies at code 6 at tt and 3 at ss_cold, but at ff_hot the codes span 0.22 dB (a plateau, its smallest term at code 5 by 0.02 dB); 440 um took S21 under 11 dB.
- Combinations (``mt_f3u0_st480_mcas_l018``, ``tap_a15_st320_mcas_l018``, ``mt_f3u0_tap_a15_st320``): the first two lose S21 (10.6 dB) and the third keeps the smallest term at code 7.

The sink candidate went on to the two-tone benches on the schematic at tt (``python3 sizing/variants.py xsink_06m_l018_st256_c2_18 tt --bench twotone`` and ``--bench eight_codes``). The codes are a lever there: two-tone IIP3 runs from +3.9 dBm at code 0 to +9.4 dBm at code 4, and the pair gives 7.5 dB over auxen low. But the trim's code 4 has its upper product's segment from -35 to -32 dBm at 3.40, out of the window, because the model's slopes read about 0.17 low near the null where the trim assumes them 0.11 high; the best code in the window is 6 (+8.9 dBm); and the model misses the two-tone figure by more than 1 dB at three codes. trim_mc can't run on it: the sink's current enters the characterisation's sweep of ST, whose current then reads 742 uA against the LNA's own 76 uA, and the bench stops every sample. So no candidate is taken, and the circuit stays as built. The sink direction needs the trim's slope bias measured on it, the characterisation to hold the sink apart from the devices it sweeps, and then the transistor-level work of the architecture (layout, extracted eight-code sweeps at three corners, trim_range).


Sink current in the characterisation's sweeps
---------------------------------------------

The DC sweeps of MT, ST and Mcas read the current of the source that held x. With a sink from x to vss (``xsink_06m_l018_st256_c2_18``) that current carried the sink's x / R as well, so ST's current from its sweep read 742 uA against the LNA's own 76 uA and trim_mc stopped every sample. The sink is linear, so it had dropped out of the fitted orders, and the model's figures did not show it. Each sweep now reads its own device's drain current, the sum of its fingers' ids probes, with the sign of its drain-to-source voltage; PSP reports ids of a finger drawn drain to source as it does for a straight one (one finger each way at tt). On the candidate ST's two currents now agree within 0.019 % at every code, and the circuit as built gives the same IIP3 and slopes at every code to the printed digits (model bench, tt, extracted core). The old sweep also held the nanoamperes that MT leaked with its gate at 0 V in ST's sweep: ST's swept current moved by about 1 nA and its output conductance term by at most 0.07 dB. trim_mc then runs on the candidate: over its 30 samples at tt on the schematic the two currents agree within 0.013 to 0.020 %, and the trim picks code 2 once, 3 seven times, 4 fourteen times, 5 four times, 6 twice and 7 twice (``signoff sim signoff/venla.toml trim_mc --corner tt --schematic -j 3`` in a copy made as sizing/variants.py makes it).

Sizing sweeps at tight tolerances
---------------------------------

At ngspice's default tolerances the g5 that ``make sizing`` printed for ST changed sign from one column to the next (tt: +872, -3338, +2702, -646, -6309 mA/V5 at 20 to 100 uA; design review, finding 38). The gm/ID sweeps now run at reltol 1e-7 and vntol 1e-10, and tt reads +872, -144, -1292, -1992, -2187 mA/V5, with the sizes unchanged. abstol 1e-16 did not serve: once a sweep's top reaches milliamperes Newton fails and falls through gmin and source stepping (24 failed steppings in MT's 64 um sweep at tt, and 1e-15 failed on Mcas's sweep, which reaches 0.26 A). At 1e-14 every sweep converges, and g5/g3 reads the same to three decimals as at 1e-16 where 1e-16 converges (a 2 um finger and the 64 um device at tt). A sweep whose log shows a failed stepping now stops the script.

Sink in the layout script
-------------------------

The layout script read every x line of venla_core as a four-terminal MOS and stopped with IndexError on a sink candidate's ``xxsink x vss vss rppd`` (design review, finding 41), so ``make layout`` failed in the candidate's copy and ``sizing/variants.py NAME --bench BENCH`` stopped there. It now reads an rppd as its two ends and its substrate and draws it as the kit's rppd PCell draws one stripe, upright right of the ring beside the Mcas rows: its top head on the top Mcas row's x bus through Metal2, its bottom head on the ring by a Metal1 strap. Drawn for the candidate's Mcas (1232 um, 0.18 um, 308 fingers), the dr trunk then failed its assert, because its fixed 3 um of Metal3 carries 6 mA and Mcas carries MT's and ST's 5.94 mA plus the sink's 0.87 mA (x at 0.5 V over 230 ohm/sq, 4 x 10 um). Each trunk is now as tall as its net's current needs, 3 um at least. On a copy with the sink and that Mcas, ``signoff run signoff/venla_core.toml`` passes DRC and LVS, the sink extracted as ``rppd l=10u w=4u`` from x to vss. The circuit as built draws the same polygons as before (KLayout XOR of the two GDS, 19 layers, no difference).

Sink link in the layout script
------------------------------

The chosen candidate's sink (1.5 mA at tt, 4 x 3.97 um of rppd) stopped ``make layout`` in its copy: the script sizes the sink for x at 0.5 V over the fast corner's 230 ohm/sq, 2.19 mA, and the Metal2 link from the sink's top head to the top Mcas row's x bus is as tall as that bus, 0.9 um, which carries 1.8 mA. The benches that ``sizing/variants.py NAME CORNER --bench BENCH`` runs are all on the schematic core, so that command no longer draws the layout. Drawing the chosen sink needs a link of its own, taller than the bus or doubled on Metal3, with the redrawn core.

Eight-code sweep at the hot corner's null
-----------------------------------------

The first eight-code sweep of the chosen candidate at ff_hot (``python3 sizing/variants.py sink_15m_l018_d140_st320_c2_16 ff_hot --bench eight_codes --next-bias``, schematic) stopped at the bench's floor check: at -38 dBm the deepest code's upper IM3 stood 20.9 dB over the numerical floor of -156 dBm a bin, under the 25 dB the extraction asks, because the model put that code's IIP3 near +15.7 dBm (doc/records/attempt_sink_15m_l018_d140_st320_c2_16_eight_codes_ff_hot_1ps.txt). This is the limit that design review finding 28 foresaw for trimmed figures above about +7 dBm at a floor 115 dB under the tones. The same sweep at half the step stopped in ngspice at code 2, -38 dBm, and the run folder was removed before its log was read (..._eight_codes_ff_hot_half_step.txt); sizing/variants.py now keeps a failed run's folder.

The sink transconductor on the model
------------------------------------

The fifth attempt varied the sink candidate two knobs at a time and judged it on the floor at four corners, then on the acceptance of the helper's brief: the third order smallest strictly inside codes 1 to 6 at tt, ss_cold, ss_hot and ff_hot, floors of +8 dBm at tt and ss_cold and +6 dBm at ss_hot and ff_hot, IIP3 at the trim's pick of +5 dBm at those four and +3 dBm at ff_cold, S21 12 to 16 dB, S11 at most -10 dB, NF at most 2.4 dB at tt and 3.3 dB everywhere, power at most 10.6 mW at tt and a figure of merit of 12 dB at tt. Every record is ``python3 sizing/variants.py NAME --corners tt,ss_cold,ss_hot,ff_hot,ff_cold --next-bias`` in doc/records/attempt_NAME.txt (model, sparam, noise and power benches; schematic core with the extracted core's wiring lumped on it, match and tank centred at 2.44 GHz, x - s held where the next bias will set it). All figures below are tagged model (IIP3, floors, codes) or schematic (S21, NF, power); floors are listed as tt, ss_cold, ss_hot, ff_hot. The circuit as built on the same footing has floors of +0.5, +3.7, +3.3 and -1.7 dBm and no code in the slope window at ss_hot (attempt_as_built_centred_next_bias.txt; +0.9, +19.0, +3.6 and -1.8 dBm on today's bias, attempt_as_built_centred.txt).

What decided the hot corner is the cascode's pair of terms. With Mcas at 0.18 um and 220 um/mA its current term leaves +0.29 (in 1/mW) across ST's axis at tt, which cancels its charge's -0.18 and ST's charge's -0.15, but only +0.03 at ff_hot, where its charge at x and dr leaves -0.39 (attempt_sink_06m_l018.txt, terms tables). A split of the cascode's current term by monomial (a scratch run of the model on sink_06m_l018_st320, not kept) shows it as the small difference of Mcas's second-order mixing (+0.63 across at ff_hot) and its vgs-vds cross terms (-0.75), with its own g3 and body terms adding +0.24 at tt and +0.18 at ff_hot. A narrower Mcas at 0.18 um, in stronger inversion, keeps that current term's quadrature at ff_hot (+0.43 at 160 um/mA, 0.84 of tt's, against 0.10 of tt's at 220 um/mA); more sink shrinks all of Mcas's terms at tt and the slow corners; and a wider ST lifts its g3 off its plateau. The candidate that meets every line needs all three: 1.5 mA of sink, Mcas at 0.18 um and 140 um/mA, ST 320 um.

Failed candidates, with the cause:

- ``sink_06m_l018`` (no tap): floors +21.7, +15.2, +10.1, +3.3; ff_hot fails on the cascode's charge above (attempt_sink_06m_l018.txt).
- ``sink_06m_l018_tap05``, ``sink_1m_l018_tap05``, ``sink_06m_l018_tap07``, ``sink_06m_l018_tap03``, ``sink_06m_l016_tap03``: the tap lifts ff_hot's floor (+4.9 at a = 0.7, +6.4 and +7.0 at 0.5, +8.6 and +11.2 at 0.3) but makes ST stronger at the slow corners, whose nulls fall to codes 0 to 1 or under code 0 (15 uA of ST at ss_cold with a = 0.5), whose third order is smallest at code 0 at a = 0.3 and 0.5, and whose floors fall to +4.3 to +11.3; ff_hot's third order stays smallest at code 7 at a = 0.5 and 0.7, with its pick at +2.6 to +3.8 dBm.
- ``sink_06m_l013_tap05``, ``sink_06m_l015_tap05``, ``sink_06m_l013``, ``sink_06m_l015``, ``sink_06m_l016``: a shorter Mcas at the same W/L has about half the gate charge, which lifts ff_hot at 0.13 um (+7.7, and +17.4 with the tap) but leaves the current term's quadrature at tt uncancelled (the rest +0.34 and +0.49 across at 0.13 um), so tt falls to +3.3 to +11.2 over 0.13 to 0.16 um, while ff_hot stays at +3.8 to +4.7 at 0.15 and 0.16 um without the tap.
- ``sink_06m_l018_st320``, ``sink_1m_l018_st320``, ``sink_15m_l018_st320``: a wider ST or more sink leaves ff_hot at +3.9 to +4.7, since neither moves the cascode's quadrature there, and the wider Mcas of the larger sinks takes S21 to 11.1 to 11.7 dB at ss_hot.
- ``sink_06m_l018_d160``, ``sink_06m_l018_d175``, ``sink_06m_l018_d180``, ``sink_06m_l018_d190``: Mcas's density alone trades tt against ff_hot (+6.9 and +23.9 at 160 um/mA, +10.0 and +6.6 at 190); where both floors hold, ST's g3 sits on its plateau from code 4, so tt's third order is flat to code 7 and ff_hot's null is out of reach (x1.44 at code 7 at 190 um/mA), and ss_hot's fifth order leaves no code in the slope window.
- ``sink_1m_l018_d160``, ``sink_1m_l018_d190``: the same plateau; tt's pick falls to code 0 (+4.8 dBm) at 160 um/mA, ss_hot has no pick at 190.
- ``sink_15m_l018_d160``: every floor (+11.1, +22.4, +12.9, +19.5) and every pick over +5 dBm, but the third order is smallest at code 7 at tt and ff_hot (ST on its plateau), and the sparam and noise benches' operating point failed at ss_cold, code 2, with the next-bias stand-in's servo in place (the model bench ran).
- ``sink_06m_l018_d190_st320_c2_16``, ``sink_1m_l018_d190_st320_c2_16``: ST 320 um gives tt a clear minimum at code 3, but ss_hot has no code in the slope window (its upper product's upper segment reads 2.68 to 2.74) and ff_hot's null stays above code 7 at 190 um/mA.
- ``sink_15m_l018_d160_st320_c2_16``, ``sink_15m_l018_d160_st320_c2_14``, ``sink_15m_l018_d160_st320_c2_20``: every floor and the smallest third order inside at all four corners, but S21 at ss_hot is 11.77 to 11.83 dB; C2 from 14 to 20 um does not move it (the tap of C1 and C2 is at its flat optimum), and tt's code 1 misses the slope window by 0.01, so the trim takes code 0 and the figure of merit is 10.8 dB with C2 16 um; with C2 14 um no code of ss_hot lies in the slope window.
- ``sink_15m_l018_d160_tap07``, ``sink_15m_l018_d160_st320_tap07``: the light tap in place of or beside the width; tt's floor +7.7, or ss_hot's third order smallest at code 0.
- ``sink_15m_l018_d160_st288_c2_16``, ``sink_15m_l018_d150_st288_c2_16``, ``sink_15m_l018_d150_st304_c2_16``, ``sink_12m_l018_d160_st320_c2_16``: a narrower ST or less sink gives S21 back (12.00 to 12.17 dB at ss_hot) but leaves ff_hot's null short at code 7 (x1.05 to x1.07), so its third order is smallest there; 304 um also has tt's pick at code 0.
- ``sink_15m_l018_d150_st320_c2_16``: S21 11.95 dB at ss_hot and tt's pick at code 0 (figure of merit 10.9 dB).
- ``sink_15m_l018_d140_st304_c2_16``: every line but tt's third order, which is flat from code 3 and smallest at code 7.
- ``sink_15m_l018_d130_st320_c2_16``: S21 12.21 dB at ss_hot, but tt's third order is smallest at code 7 (+12.44 dBm alone against +10.9 to +11.0 at codes 3 to 6).
- ``sink_15m_l018_d140_st336_c2_16``: S21 11.97 dB at ss_hot.
- ``sink_14m_l018_d140_st320_c2_16``: 1.4 mA of sink gives S21 12.13 dB at ss_hot, but tt's code 1 leaves the slope window and the trim's code 0 (+6.09 dBm) gives a figure of merit of 11.1 dB.

``sink_15m_l018_d140_st320_c2_16`` meets every line (floors +12.4, +22.9, +24.8, +20.1; smallest third order at codes 3, 1, 1, 5; picks +8.6, +6.8, +10.5, +12.0 and +7.1 dBm at ff_cold; S21 12.07 to 13.65 dB; NF 2.25 dB at tt, 2.76 dB at worst; 9.95 mW; figure of merit 13.5 dB), with thin margins: S21 0.07 dB over 12 dB at ss_hot, tt's third order only 0.19 dB smaller at code 3 than at code 7, and ss_hot's null between codes 0 and 1. The null's ST current is 49, 38, 35 and 128 uA at tt, ss_cold, ss_hot and ff_hot, and above code 7 at ff_cold (137 uA, ST's g3 x1.18 short, on its plateau); with today's DAC (base one step; a step gives ST 16.6 uA at tt, 12.3 and 16.1 uA at ss_cold and ss_hot, 21.7 and 16.9 uA at ff_hot and ff_cold) that is codes 1.8, 2.0, 1.0 and 4.7 (attempt_sink_15m_l018_d140_st320_c2_16.txt).

The same candidate with x - s held 10 mV under and over the next bias's target (``..._xs_m10``, ``..._xs_p10``, through XS_OFFSET_V in sizing/variants.py) keeps every floor over +11.9 dBm, but the null at ff_hot moves from 128 uA to beyond code 7 (x1.05 short, so its third order is smallest at code 7) and to 105 uA, and at tt from 49 uA to 58 and 42 uA; at +10 mV tt's code 1 leaves the slope window and the figure of merit falls to 11.3 dB. The next bias's 5 mV target for the spread of x - s is about what this candidate stands.

``sink_15m_l018_d135_st320_c2_16`` (Mcas at 135 um/mA) also meets every line (floors +13.4, +15.0, +19.0, +24.8; smallest third order at 3, 1, 1, 5; picks +8.7, +6.1, +8.1, +12.3 and +6.9 dBm at ff_cold; S21 12.14 to 13.72 dB; NF 2.24 dB at tt, 2.75 dB at worst; 9.94 mW; figure of merit 13.7 dB; nulls at 52, 40, 41 and 126 uA), with 0.07 dB more S21 at ss_hot and ss_hot's null between codes 1 and 2, but with x - s 10 mV low its third order is smallest at code 7 at tt as well as at ff_hot (``..._xs_m10``), and 10 mV high costs the figure of merit as above (11.5 dB).

The DAC was then tried on the model, as edits of the copy's venla_trim only:

- ``sink_15m_l018_d140_st320_c2_16_base025`` (the base cell 1 x 4 um, about a quarter unit): the nulls move to codes 2 to 3 at tt and ss_cold, 1 to 2 at ss_hot and 5 to 6 at ff_hot, and the third order is smallest at 3, 2, 2, 5, but tt's code 2 leaves the slope window (its upper product's upper segment 2.78 before the trim's 0.11), the trim picks code 1 (+6.85 dBm) and the figure of merit is 11.65 dB.
- ``sink_15m_l018_d140_st320_c2_16_base0`` (no base cell): the model bench's operating point failed at ss_cold, so the run stopped there; with no base, code 0 leaves CTs and ST without current, the likely cause (not checked further).
- ``sink_15m_l018_d140_st320_c2_16_daclaw`` (the DAC's cells replaced by a B-source law into va: 0.73 uA a code, a quarter-code base, 1.12 times that at tt and 2.2 times at ff, read from the kit's corner parameter as a stand-in for a unit that tracks device density, flat in temperature; ST's current is 15 to 24 times CTs's over the corners, not the width ratio of 20, so ST got 10.4, 13.9, 14.7 and 35.1 uA a code at ss_cold, ss_hot, tt and ff_hot): every null lands in codes 2 to 5 (2 to 3 at tt and ss_hot, 3 to 4 at ss_cold and ff_hot), the third order is smallest at 4, 2, 2, 3 and every floor is over +11.7 dBm, but tt's code 2 misses the slope window by 0.01 and the trim's code 1 (+6.41 dBm) gives a figure of merit of 11.2 dB.
- ``sink_15m_l018_d140_st320_c2_16_daclaw_t`` (the same law with today's temperature slope kept, +0.28 %/K, a quarter-code base, and the unit 0.81 times tt's at ss and 1.265 times at ff; ST got 15.0, 8.4, 14.7 and 27.3 uA a code at tt, ss_cold, ss_hot and ff_hot): the nulls lie at codes 2 to 3, 4 to 5, 1 to 2 and 4 to 5 there, the third order is smallest at 4, 3, 2, 4, every floor is over +11.8 dBm, and the figure of merit again misses (11.2 dB, tt's code 2 out of the slope window).

In ST's current a code, what the nulls ask of the DAC is this. With a base near a third of a step, the nulls lie in codes 2 to 5 when the step is 9.2 to 21.3 uA at tt, 7.2 to 16.5 at ss_cold, 6.6 to 15.2 at ss_hot and 24.2 to 55.7 at ff_hot. Today's DAC gives 16.6, 12.3, 16.1 and 21.7 uA with a base of a whole step: tt and ss_cold are inside, ss_hot's step is 6 % too large and ff_hot's 11 % too small, so the step's ratio from ss_hot to ff_hot must rise from 1.35 to at least 1.6 (3.7 would centre both at code 3.5), the base fall to about a third of a step, and the temperature slope may stay (ss_cold's and ss_hot's windows both hold today's steps). ff_cold's null (above 137 uA, ST on its g3 plateau at code 7) is out of reach of any DAC at this ST width.


The mended Mcas fit and the slope guard changed the verdict on the quarter-unit base. Rerun with both (``python3 sizing/variants.py sink_15m_l018_d140_st320_c2_16_base025 --corners tt,ss_cold,ss_hot,ff_hot,ff_cold --next-bias``, attempt_sink_15m_l018_d140_st320_c2_16_base025_mended_fit.txt, model and schematic), the trim picks codes 2, 2, 4 and 3 at tt, ss_cold, ss_hot and ff_hot (+9.19, +6.25, +7.80 and +10.45 dBm, +7.09 dBm at code 6 at ff_cold), the third order is smallest at 3, 2, 2 and 5, the floors are +12.2, +14.3, +21.1 and +20.9 dBm, S21 12.04 to 13.63 dB, NF 2.26 dB at tt and 2.77 dB at worst, 9.94 mW and the figure of merit 14.0 dB on the model. This is the chosen candidate. Its eight-code two-tone sweep at tt (attempt_..._base025_eight_codes_tt.txt, schematic) runs from +4.64 dBm at code 0 to +10.48 dBm at code 3; codes 3 to 7 bend their upper product's slope under 2.7, so the best qualifying code is 2 (+9.37 dBm, slopes 2.85, 2.89 and 2.81), which the trim picks; the model lies within 0.2 dB and 0.06 in slope of the worse product at every code. With the two-tone IIP3 the figure of merit at tt is 14.2 dB. At ff_hot the sweep stops at -38 dBm, where the deepest code's IM3 stands only 18.3 dB over the numerical floor at the bench's 1 ps step and 18.2 dB at 0.5 ps (``..._base025_eight_codes_ff_hot_1ps.txt``, ``..._half_step.txt``): the floor, -156 dBm a bin, does not move with the step, so it is the solver's tolerance (reltol 1e-5) that a sweep of this null needs tightened, with its time measured first. Over 30 mismatch samples at tt (``--bench trim_mc``, schematic) the trim picks codes 1 to 4 in every sample (1 in 14, 2 in 7, 3 in 6, 4 in 3) with the DAC unit at 0.84 to 1.05 uA (6.1 % sigma), but the stand-in holds x - s at 420 mV in every sample, so the bias's own mismatch, which spreads x - s by 17.5 mV sigma on the circuit as built, is not in this figure.

Two-tone bench over its time-out
--------------------------------

The two-tone bench's time-out was 20 minutes, set when venla_core was a schematic. On the extracted core, one device a finger, the bench took 17 min 57 s alone at tt (``time signoff sim signoff/venla.toml twotone --corner tt``, 78 CPU minutes over its five transients; doc/records/twotone_time_tt.txt), and in a run of ``.ci/run`` beside the other corners' benches it did not finish in 20, so model_agreement gave no value and the run failed. The bench now has signoff's default of 30 minutes; what it simulates and the rows it feeds are unchanged.
