Design review
=============

The plan went through a design review that worked concrete cases through it, and was fixed before design work. Findings 16 to 18 come from a second reading of the plan, 19 to 23 from a review of the first circuit, 24 to 27 and 31 from the review of the extracted circuit and the plan for the next transconductor, and 32 to 43 from the review of the sink candidate and the plan for the sink transconductor. This table keeps each finding, the fix now in the circuits, and what shows it. "Built" means the test or run exists and has been run; "open" means the finding is unmet after three recorded attempts and stands on signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 27 24 8

   * - #
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - 1
     - Control transistors in the sources left ST with negative Vds, in triode, shunting MT's signal.
     - high
     - Diode-connected replicas at vss feeding the gates through 30 kOhm, vcas holding x about 0.42 V over s.
     - ``make headroom`` at any corner, codes 0 and 7; sparam.s21_db; twotone.mgtr_gain_db
     - built
   * - 2
     - A source resistor for ST's bias, poorly bypassed at 80 MHz, rotated ST's g3 away from cancellation.
     - high
     - No DC current in either gate, no bias impedance at s.
     - twotone at tt; the eight-code make target
     - built: twotone at the trimmed code, model bench, ``make eight-codes``
   * - 3
     - The self-biased source node followed ST's rectified current and bent the IM3 slope.
     - high
     - Stiff gate bias at va, held by Cva; slope over -38, -35 and -32 dBm.
     - twotone.im3_slope at tt
     - built
   * - 4
     - Full cancellation pushed the slope out of 3 +- 0.3, and a third-order model reported unbounded IIP3.
     - high
     - Model with g4 and g5; trim picks only codes whose predicted slopes pass.
     - twotone iip3 and slopes; a model test with a known fifth-order term
     - built: model with g4 and g5 and a test on a known fifth-order term; the trim judges slopes less the model's measured bias
   * - 5
     - A floor 90 dB under the tones with a 15 dB margin refused any well-trimmed part and let slope 3.00 read 3.32.
     - high
     - Floor at least 115 dB under the tones, 25 dB margin at each level, step measured first.
     - pytest cases (in-phase floor 15 dB under IM3, IM3 14 dB over a floor, both refused); twotone prints the floor (125.8 dB at tt); half-step make target
     - built: make half-step at tt moved IM3 by 0.006 dB at most between 1 ps and 0.5 ps
   * - 6
     - The cascode node's own IM3 was missing from the model.
     - high
     - Mcas's g1 to g3 and the admittance of x enter the model.
     - twotone.model_error_db
     - built: Mcas's terms and its charges in the model; model_error_db at tt
   * - 7
     - NF budgeted from the low-frequency formula, MT share 1.8 to 2.2 dB, 3.7 dB at ss_hot.
     - medium
     - NF from fT,eff of the whole gate node, sizes from the gm/ID scripts.
     - noise bench at every corner and code (2.37 dB worst, ss_hot); per-device contributions printed once
     - built: noise bench at every corner, contributions at tt (MT 0.56 dB, Lg 0.94 dB alone); model nf_db beside it at every corner
   * - 8
     - No pad in the benches hid about 0.2 pF on each RF pin.
     - medium
     - sg13g2_IOPadAnalog on rfin and rfout, fed from vddio, in every bench.
     - sparam, noise, stability at every corner and code
     - built
   * - 9
     - An ideal iref drove the pin far above vdd during start-up, and a 2 % current window hid a 36 % error in ST.
     - medium
     - iref from a PMOS mirror on vdd, ramped before and after vdd; reference op seeded with .nodeset; largest deviation of five nodes.
     - startup at every corner, -20 and 85 C, both orders
     - built
   * - 10
     - The model's DC sweep on a second copy of the core drew its own mismatch.
     - medium
     - Sweep on the LNA's own instance in the same session.
     - trim_mc printing ST's current from both
     - built: trim_mc prints ST's current from the sweep beside the sum of its fingers' probes, held by a goal at 0.1 %
   * - 11
     - Lg of 8 nH at Q = 10 costs 0.95 dB, not 0.8 dB.
     - low
     - Budget line 0.9 dB.
     - noise bench
     - built
   * - 12
     - A triode control device with its gate at vdd has almost no overdrive at 1.08 V and -20 C.
     - high
     - Control transistors fed by currents, so ST's bias is a current density.
     - trim_mc; the model bench's code at every corner; the range crossings
     - built: trim_mc at tt, model bench at every corner; make crossings met every row at ss_cold and at ff_hot with vdd at 1.08 V
   * - 13
     - At the g3 peak the codes move ST's g3 by 3 %, far less than the corner spread.
     - high
     - ST moved to the flank of its g3, DAC span from the corner spread.
     - ``make sizing`` prints g3 and g5 of ST at every corner
     - open: ST's codes sit on its g3 plateau, and the model shows the rest of the third order 146 degrees from ST's g3 (see failures, "A trim that does not move IIP3")
   * - 14
     - CTm in an undrawn block could not match MT (sigma of MT's current about 4.9 %).
     - high
     - CTm and its cascode replica moved into venla_core beside MT.
     - DRC and LVS of the drawn core; trim_mc
     - built: CTm drawn beside MT in venla_core, DRC and LVS clean, every bench on the extracted core
   * - 15
     - No single x gives the vcas generator 0.15 V of headroom at 1.08 V, keeps MT's margin hot and keeps the CTm cascode saturated at ff_hot.
     - medium
     - Mcas at gm/ID near 14, x made to follow MT's Vdsat plus 4kT/q + 50 mV.
     - ``make headroom`` at ss_cold, ss_hot and ff_hot
     - open: with the resized bias MT keeps 122.5 mV of the 137 mV it needs at ss_cold and 145 mV of 173 mV at ss_hot (make headroom, doc/records/headroom_*.txt) and 140 mV of 174 mV at ff_hot with vdd at 1.08 V (make crossings, doc/records/crossings.txt); a bias that meets all three leaves no code in the slope window at ss_hot (see failures)
   * - 16
     - NF read low when hot, because the source resistor ran at the corner temperature: 4.0 dB printed at 85 C was 4.57 dB for a 290 K source.
     - medium
     - Noiseless source and load, the source's 4kT0R at 290 K in the formula.
     - noise bench at every corner
     - built
   * - 17
     - A straight-line fit over three equal steps ignores the middle level, so an IM3 null at -35 dBm passed as slope 3.
     - high
     - Both segment slopes printed as im3_slope beside the fit and held to 2.7 to 3.3; the trim must apply the same rule.
     - pytest case with a fifth-order null (fit 3.00, segments -0.18 and 6.18); twotone
     - built in the bench and the trim, which judges predicted slopes less the model's bias
   * - 18
     - Fast transistors never met typical or large capacitors, hiding the peak gain.
     - medium
     - Crossings ff with typical and worst-case passives at -20 C, ss with typical and best-case passives at 85 C.
     - signoff/venla_crossings.toml: sparam, noise, stability (S21 15.0 dB highest, at ff_cold with typical passives)
     - built
   * - 19
     - ST's g3 was 4.7 times MT's and on its plateau, so the codes moved IIP3 by 0.3 dB and ST gave 2.2 dB over auxen low.
     - high
     - The model splits IIP3 into its terms and chose among the remedies. A longer MT, a wider ST and MT's bias against x were tried, then 28 candidates of the three directions of the next transconductor; none is taken yet (doc/failures.rst, "The next transconductor on the model").
     - model bench terms at every corner; ``python3 sizing/variants.py`` and doc/records; ``make eight-codes``; twotone.mgtr_gain_db
     - open: trim_lever and mgtr_gain on signoff/pending
   * - 20
     - signoff/pending blamed the cascode node and the load alone.
     - medium
     - Pending and failure notes give the model's terms: MT's Vds cross terms and g_OB, ST's g3, the cascode node.
     - model bench; doc/failures.rst
     - built
   * - 21
     - Nothing printed where the worst K and abs(Delta) lie.
     - low
     - The stability bench prints k_min_ghz and delta_max_ghz.
     - stability bench; a pytest case with the worst points in both orders
     - built
   * - 22
     - The two-tone bench ran at a fixed code 4, so iip3 was not after trim.
     - medium
     - twotone takes its code from the trim procedure at its own corner; ``make eight-codes`` records every code beside the model and the pick.
     - twotone.code; the eight-code record in the datasheet
     - built
   * - 23
     - A model in Vgs alone misses MT's Vds and cross terms, which x's swing brings in at first order.
     - high
     - The model carries MT's, ST's and Mcas's polynomials in vgs, vds and vbs, with their charges, from the LNA's own sweeps.
     - tests on a two-dimensional polynomial with known cross terms; ``make model-cases`` (within 0.22 dB of every case on the schematic)
     - built
   * - 24
     - The lever bar (a peak inside codes 1 to 6 with codes 0 and 7 each 3 dB under it) and the slope window exclude each other, and the lower IM3 product's slope was already 2.33 from -35 to -32 dBm at tt while the figure came from the upper one.
     - high
     - The lever is judged by the model's third-order term, smallest strictly inside codes 1 to 6 at tt, ss_cold and ff_hot; every candidate prints, per code and product, IIP3, slopes and the fifth-order share at -35 dBm; twotone, eight-codes and the model bench print both products at every level, and IIP3 and the slope rule stay on the worse one.
     - ``python3 sizing/variants.py NAME CORNER`` (doc/records/attempt_*.txt); tests/test_iip3.py (unequal products in both orders, a lower product that leaves the window while the upper holds); twotone and model bench product lines
     - built; the lever itself is open (trim_lever, trim_range)
   * - 25
     - Direction 3 as first written (ST's source down the degeneration) turns ST's drive the wrong way.
     - high
     - ST's source on a node of its own, sa, at the top of a tapped source coil with MT's source on the tap; the characterisation injects a test current at sa and the model takes ST's vgs, vds and vbs from it.
     - records attempt_tap_a2, tap_a15, tap_a17, tap_a15_st320, tap_a15_st440 and tap_a15_st440_ls05; tests/test_model.py and tests/test_characterise.py cases with ST's source on sa
     - built; no tapped-coil candidate is a lever at ff_hot (doc/failures.rst, "ST's drive turned by a tapped source coil")
   * - 26
     - A coil that resonates x's capacitance does not cut the cascode node's term, and the plan's NF and power bars were tighter than its own budget.
     - high
     - Acceptance from the specification with a margin: NF at most 2.4 dB at tt and 3.3 dB at every corner, power at most 9 mW at tt, the figure of merit at tt no lower than the circuit it replaces; every candidate prints x's swing against MT's vgs and the figure of merit.
     - variants records (x/vgs, sparam, noise and power rows, figure of merit per run)
     - built; no x coil was tried, and no record splits the cascode node's term into Cx's current and the rest
   * - 27
     - Random mismatch in the bias replicas (vcas replica, MT's edge replica, the DAC reference) decides the trim, and the DAC reference mirrored CTm across a block boundary.
     - high
     - The vcas replica (14 x 0.13 um), MT's edge replica (14.4 x 0.13 um) and the DAC reference (16 x 0.13 um, ten CTm fingers) sized for sigma Vth of 3 mV or less; the DAC reference moved into venla_core, five fingers either side of CTm; trim_mc prints x - s and the DAC unit current of every sample.
     - trim_mc (x_minus_s_mv, dac_unit_ua); LVS of venla_core; trim_range
     - built; x - s still spreads by 17.8 mV sigma (trim_mc in CI), because the edge generator amplifies the thresholds of CTm, the edge replica and the DAC reference by 1.1 to 3.6 (doc/failures.rst, "Bias replicas sized for mismatch"), so trim_range stays open
   * - 31
     - An FFT of the CI's two-tone records at tt, written apart from the project's code, gave the same +1.461 dBm and slopes as the bench, and +2.59 dBm on the lower product.
     - none
     - none
     - the review's own check; not rerun here
     - nothing to build
   * - 32
     - Choosing the cascode for the smallest cascode term loses the tt null: at tt the cascode's current term cancels the quadrature of the other terms, at ff_hot it has shrunk to a third, and a cascode with the smallest sum leaves the rest 18 degrees off ST's axis at every corner.
     - high
     - Candidates are chosen on the floor, the best IIP3 any ST g3 could reach against the whole rest, at tt, ss_cold, ss_hot and ff_hot; variants print the floor and the terms table (IIP3 alone, angle to ST's g3, parts along and across its axis) at the trim's pick and at the smallest third order.
     - ``python3 sizing/variants.py NAME --corners tt,ss_cold,ss_hot,ff_hot,ff_cold --next-bias`` (doc/records/attempt_sink_*.txt)
     - built; the chosen candidate's floors are +12.2, +14.3, +21.1 and +20.9 dBm (model, attempt_sink_15m_l018_d140_st320_c2_16_base025_mended_fit.txt)
   * - 33
     - Candidates were judged on a schematic tuned to 2.60 GHz; centring one at 2.44 GHz moved its null and its angle.
     - high
     - variants lump the extracted core's wiring (every net pair of 0.5 fF or more, read from signoff extract) onto the schematic core and retune Lg and Ld until the S11 dip and the S21 peak lie within 5 MHz of 2.44 GHz at tt, before anything is read.
     - every variants record (its wiring and centring lines); the circuit as built on the same footing, attempt_as_built_centred.txt and attempt_as_built_centred_next_bias.txt
     - built
   * - 34
     - The trim's slope window had no guard: the best predicted IIP3 and the steepest slope rise together toward the null, and the fixed 0.11 assumed the model reads high.
     - high
     - The trim holds predicted slopes to 2.7 - low to 3.3 - high, with low and high the smallest and largest signed slope error, two-tone minus model, over the circuit's recorded eight-code sweeps (sizing/slope_guard.py). The circuit as built takes (0.006, 0.026), the sink candidates their own.
     - tests/test_trim.py (a null the model reads 0.2 low excluded, on either side and in both orders of the codes; a lower edge raised where the model reads high; SLOPE_GUARD equal to what the records give); tests/test_slope_guard.py
     - built
   * - 35
     - The headroom targets contradicted the example bias: x - s must rise about +0.56 mV/K, which an I R drop of an iref copy does not give.
     - high
     - x - s budgeted at 0.42 V with +0.56 mV/K, from a ratio of matched resistors times a voltage with that slope. Candidates take x - s where that bias will set it, through a DC stand-in on vcas (variants --next-bias); the bias itself comes with the drawn sink transconductor.
     - variants records (x - s printed at every code and corner); make headroom and make crossings on the drawn circuit
     - partly built: the stand-in only; the bias is not built yet (signoff/pending, bias_xs)
   * - 36
     - A PTAT DAC unit can't follow the null, whose ST current rises three times or more between the corners.
     - medium
     - The model's null current is printed at every corner, and the DAC's law is set from it.
     - variants records (the null's ST current); the DAC stand-ins of the chosen candidate (attempt_sink_15m_l018_d140_st320_c2_16_daclaw*.txt)
     - built on the model: with the DAC's base cut to a quarter unit the chosen candidate's trim picks codes 2, 2, 4 and 3 at tt, ss_cold, ss_hot and ff_hot; the unit's law in the drawn bias is not built yet (signoff/pending, bias_xs)
   * - 37
     - At the null the fifth order sets IM3 at -32 dBm, and the model read the null's third order 1.5 dB too large and its slopes 0.1 to 0.26 low.
     - high
     - Mcas's fit within +-40 mV of its vgs at degree 7, so its sixth and seventh orders no longer fold into g4 and g5; the trim's guard.
     - doc/records/model_null_try_1.txt and model_null_try_2.txt; model_record_*.txt (within 0.16 dB and 0.025 of the first sink candidate's sweep, 0.19 dB and 0.026 of the circuit as built's); tests/test_model.py cascode-fit cases
     - built
   * - 38
     - sizing/gmid.py swept at ngspice's default tolerances, where g5 changes sign at random.
     - medium
     - The sizing sweeps run at reltol 1e-7, vntol 1e-10 and abstol 1e-14 (1e-16 does not converge at milliamperes), and stop on a failed stepping.
     - ``make sizing``; sizing/kit.py
     - built
   * - 39
     - The last acceptance took a new transconductor only if trim_range was met, which the circuit as built misses too.
     - medium
     - A candidate is taken when it beats the circuit as built on every binding row at every corner and on the figure of merit; trim_range stays a target.
     - the acceptance of the sink candidates (doc/failures.rst, "The sink transconductor on the model")
     - applied
   * - 40
     - The resized bias costs 1.75 mA and still spreads x - s by 17.8 mV, because the edge generator multiplies thresholds.
     - medium
     - References from iref through long-channel mirrors and a generator with a threshold gain near 1, everything beyond the signal devices at most 0.4 mA.
     - power row; trim_mc x - s and DAC unit on the drawn circuit
     - open: comes with the bias of finding 35 (signoff/pending, bias_xs)
   * - 41
     - A candidate with a new device could not be rerun by its record's command: the layout script stopped on the two-terminal sink.
     - low
     - layout/venla_core.py reads an rppd sink from x to vss and draws it as the kit's rppd beside Mcas, with its current-density asserts; trunks as tall as their current.
     - tests/test_layout.py; ``signoff run signoff/venla_core.toml`` on a copy with the sink (DRC 0, LVS match); variants --bench on the chosen candidate
     - built
   * - 42
     - With the sink in place a plain tap of the source coil helps when hot, the reverse of finding 25.
     - high
     - The plain tap (ST's source on a tap of Ls, two aiding windings) joins the sink's candidates, its ratio chosen on the floor at four corners.
     - records attempt_sink_*_tap03, _tap05 and _tap07
     - built; the tap pushes the slow corners' nulls to code 0 or under and lowers their floors, so the chosen candidate has none (doc/failures.rst, "The sink transconductor on the model")
   * - 43
     - Mcas's length sets which corner the rest lines up at, tt and ff_hot moving opposite ways, so one knob can't line up both ends.
     - high
     - Candidates vary two or three knobs together: the sink's current, Mcas's length and current density, ST's width, C2 and the tap.
     - variants records at five corners
     - built: a 1.5 mA sink with a 0.18 um Mcas at 140 um/mA, ST at 320 um and a quarter-unit DAC base lines up all four corners on the model
   * - 44
     - Inductance shared by vss and the RF ground, or in series with vdd, made VENLA unstable or cut S21.
     - medium
     - Datasheet, "Pins": figures assume ideal vdd and vss; vss joins RF ground directly.
     - datasheet, "Pins"
     - applied
