# VENLA

VENLA is a 2.4 GHz low-noise amplifier IP for the Bluetooth Low Energy receiver of a wearable chip, built from IHP SG13G2 sg13_lv devices on a 1.2 V supply (1.08 to 1.32 V, -20 to 85 C). It is an inductively degenerated cascode whose transconductor is a self-biased multiple-gated-transistor (MGTR) pair. The main transistor MT runs in strong inversion, where its g3 is negative, and the auxiliary transistor ST sits in parallel at a much lower current density, where its g3 is positive. Each has a diode-connected replica at vss (CTm, CTs) that sets its gate voltage, and a 3-bit current DAC feeds CTs, so the code sets how much of MT's third order ST cancels.

```
          Lg          Cm                                    vdd
 rfin ───UUU───┬── in ──||──┬── gm ──┐                        │ Ld
  pad          │            Rm ◄ vb  │  MT ║ ST ─ x ─ Mcas ─ dr ┴──||── rfout
               │   Ca                │   (venla_core)      │   C1  │   pad
               └───||──┬── ga ───────┘         │ s         C2 ─── vss
                       Ra ◄ va (CTs)           Ls
 iref ► vb (CTm, in the core)                  │
 venla_bias: vb ► vcas, vbp                   vss
 venla_trim: vbp, t2 t1 t0 auxen ► I_trim into va
```

| block | file | contents |
|---|---|---|
| venla_core | ip/venla_core.sp, layout/venla_core.py | MT, ST, the cascode Mcas, CTm under a replica of Mcas, the DAC's reference beside CTm, CTs; drawn with common-centroid fingers |
| venla_trim | ip/venla_trim.sp | 3-bit PMOS current DAC with a base current, auxen switch |
| venla_bias | ip/venla_bias.sp | vcas generator and the DAC bias vbp, fed from vb and the DAC reference's drain ref |
| venla_coil | ip/venla_coil.sp | lumped coil with Q = 10 at 2.44 GHz |
| venla | ip/venla.sp | the top: coils, match, tap, decoupling |
| venla_trimreg | rtl/venla_trimreg.sv, flow/venla_trimreg | register for t2 t1 t0 and auxen, reset to code 4 with auxen high; the kit's stock OpenROAD flow |

## Results

Figures tagged extracted come from `signoff run signoff/venla.toml`, run by `.ci/run` on a fresh clone, over its five corners with venla_core's extracted layout (capacitance only) and the other blocks as schematics, with vdd and vss ideal at the IP's pins (datasheet, "Pins"). Those tagged model come from the Volterra model in the same run, those tagged logic from the register's Icarus benches, and those tagged flow from its OpenROAD flow. The small-signal figures hold at all eight trim codes, and the two-tone figures are at the code that the trim procedure picks (code 7 at tt).

| figure | limit | result | where | source |
|---|---|---|---|---|
| S21 at 2.44 GHz | 11 to 17 dB | 12.3 to 13.8 dB | ss_hot lowest | extracted |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -13.2 dB | ff_hot | extracted |
| NF, 2.40 to 2.48 GHz | at most 4.0 dB | 2.37 dB | ss_hot | extracted |
| NF at tt (stretch) | at most 3.0 dB | 1.93 dB | tt | extracted |
| IIP3 after trim, two tones (worse IM3 product, the upper; the lower gives +4.09 dBm) | at least -3 dBm | +1.87 dBm | tt | extracted |
| IM3 slope, fit and both segments, worse product | 2.7 to 3.3 | 2.82 to 2.87 | tt | extracted |
| IIP3 after trim | at least -5 dBm | -2.26 to +4.64 dBm | ff_hot lowest | model |
| model against two-tone | at most 2 dB | 0.18 dB | tt | both |
| IIP3 over the auxiliary transistor off (stretch) | at least 8 dB | 0.98 dB, unmet | tt | extracted |
| trim code in 30 mismatch samples | 1 to 6 | unmet: 10 of 30 in range, code 7 in 17 | tt | model |
| power, iref included | at most 10 mW | 7.85 to 7.92 mW | tt | extracted |
| Rollett K, 0.1 to 10 GHz | above 1 | 3.24 | ff_hot | extracted |
| \|Δ\|, 0.1 to 10 GHz | below 1 | 0.993 | ss_cold | extracted |
| start-up bias error | at most 2 mV | 0.0009 mV | all corners | extracted |
| transient gain of a -35 dBm tone | 11 to 17 dB | 12.3 to 13.7 dB | all corners | extracted |
| NF from the effective-gm expression | none | 1.59 to 2.45 dB | ss_hot highest | model |
| trim register against its model | 0 failures | 0 of 15720 checks | | logic |
| register outputs unknown after reset | 0 | 0 | | logic |
| register's routing and DRC violations | 0 | 0 | | flow |
| register's worst setup and hold slack, 5 % derate | at least 0 ns | +3.30 ns setup, +0.08 ns hold | slow, fast | flow |

venla_core passes DRC and LVS (`signoff run signoff/venla_core.toml`), and all four planted faults (two in circuits, one in the layout, one in the register) are caught. The trim does not move IIP3 on the circuit as built (0.58 dB over the eight codes at tt, `make eight-codes`). The next transconductor was chosen on the model and the schematic from 43 sink candidates, each judged at five corners with the extracted core's wiring lumped on the schematic and match and tank centred at 2.44 GHz (doc/failures.rst, "The sink transconductor on the model"; one record each in doc/records). The chosen one, a 1.5 mA sink from the cascode node with a 0.18 um cascode, ST of 320 um and a quarter-unit DAC base, puts the model's smallest third order at codes 3, 2, 2 and 5 at tt, ss_cold, ss_hot and ff_hot, and on the schematic at tt its two-tone IIP3 runs from +4.6 dBm at code 0 to +10.5 dBm at code 3, with the trim picking the best qualifying code (+9.4 dBm); it is carried into ip/ and drawn next. signoff/pending lists what stays unmet after three recorded attempts or is not built yet: the trim code's range over mismatch, the IIP3 gain of the MGTR pair (a stretch row), the trim as a lever, MT's headroom at 1.08 V, the sink transconductor and its bias in ip/, and the chosen candidate's eight-code sweep at ff_hot.

![S-parameters and noise figure at tt](doc/venla_tt.png)

![IIP3 against trim code at tt, two-tone and model](doc/venla_codes.png)

## Using it

The sign-off tool `signoff` (installed here with the kit under PDK_ROOT and ngspice) is needed for every bench. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, `signoff run` ends in SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make sim` | every LNA bench at tt (`CORNER=ss_cold` for another), with the rows it meets or misses |
| `make test` | installs requirements.txt, runs pytest, `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make headroom CORNER=ss_cold` | Vds - Vdsat of MT, ST, Mcas, CTm's cascode, the vcas generator and every DAC cell at codes 0 and 7 |
| `make sizing` | gm/ID sweeps behind the core's sizes, g3 and g5 of ST at every corner |
| `make layout` | draws venla_core into build/layout/venla_core.gds from the sizes in ip/venla_core.sp |
| `make eight-codes CORNER=tt` | two-tone IIP3 and slopes of both IM3 products at all eight codes beside the model and the trim's pick (about 36 minutes on 6 cores) |
| `make half-step CORNER=tt` | the trimmed code's two-tone IM3 at the bench's step and at half of it (about 30 minutes) |
| `make crossings` | the shortest bench of each block at ss_cold and at ff_hot with vdd at 1.08 V |
| `signoff sim signoff/venla.toml rtl` | the register's Icarus benches against its model and from power-up |
| `signoff sim signoff/venla.toml flow` | the register through the kit's OpenROAD flow (about a minute); needs FLOW_HOME |
| `make doc/venla_codes.png` | the plot of IIP3 against code from the records that `make eight-codes` writes |
| `make model-cases` | the model against two-tone transients of the same configurations (about 25 minutes the first time) |
| `python3 sizing/variants.py NAME --corners tt,ss_cold,ss_hot,ff_hot,ff_cold [--next-bias]` | a transconductor variant through the model, sparam, noise and power benches at each corner side by side, on the schematic core with the extracted core's wiring lumped on it and match and tank centred at 2.44 GHz; `--next-bias` holds x - s where the next bias will set it; its records are in doc/records |
| `python3 sizing/variants.py NAME CORNER --bench BENCH [--next-bias]` | one more bench (twotone, eight_codes, trim_mc) on a variant, prepared the same way |
| `python3 sizing/slope_guard.py` | the trim's slope guard from the recorded eight-code sweeps, for the circuit in ip/ and for the sink candidates |
| `python3 sizing/model_record.py RECORD --variant NAME` | the model at every code beside a recorded eight-code two-tone sweep |
| `python3 doc/plots.py` | regenerates doc/venla_tt.png |
| `make doc/venla_core_layout.png` | regenerates the layout plot |

Python packages come from requirements.txt. CI runs `.ci/run`, which checks for ngspice, signoff, Icarus, OpenROAD, Yosys, KLayout, the kit and the OpenROAD flow, and then calls `make test`.

More detail is in doc/datasheet.rst, doc/design_review.rst and doc/failures.rst.
