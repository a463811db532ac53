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
| venla_core | ip/venla_core.sp | MT, ST, the cascode Mcas, CTm under a replica of Mcas, CTs |
| venla_trim | ip/venla_trim.sp | 3-bit PMOS current DAC with a base current, auxen switch |
| venla_bias | ip/venla_bias.sp | vcas generator and the DAC bias vbp, both fed from vb |
| venla_coil | ip/venla_coil.sp | lumped coil with Q = 10 at 2.44 GHz |
| venla | ip/venla.sp | the top: coils, match, tap, decoupling |

## Results

Every figure below is from the schematic (no layout exists yet), from `signoff run signoff/venla.toml` over its five corners, and from `signoff run signoff/venla_crossings.toml` for the passive crossings. The small-signal figures hold at all eight trim codes. The two-tone figures are at code 4, because the trim procedure is not built yet.

| figure | limit | result | where |
|---|---|---|---|
| S21 at 2.44 GHz | 11 to 17 dB | 12.6 to 14.8 dB | ss_hot to ff_cold |
| S21 at the crossings | 11 to 17 dB | 13.1 to 15.0 dB | ff_cold with typical passives is highest |
| S11, 2.40 to 2.48 GHz | at most -8 dB | -18.6 dB | tt |
| NF, 2.40 to 2.48 GHz | at most 4.0 dB | 2.37 dB | ss_hot |
| NF at tt (stretch) | at most 3.0 dB | 1.91 dB | tt |
| IIP3, two tones, code 4 | at least -3 dBm | +2.9 dBm | tt |
| IM3 slope, fit and both segments | 2.7 to 3.3 | 2.82 to 2.87 | tt |
| IIP3 over the auxiliary transistor off (stretch) | at least 8 dB | 2.2 dB, unmet | tt |
| power, iref included | at most 10 mW | 5.8 to 5.9 mW | tt |
| Rollett K, 0.1 to 10 GHz | above 1 | 4.06 | ff_hot |
| \|Δ\|, 0.1 to 10 GHz | below 1 | 0.993 | ss_cold |
| start-up bias error | at most 2 mV | 0.0005 mV | ss_cold, -20 C |
| transient gain of a -35 dBm tone | 11 to 17 dB | 12.7 to 14.7 dB | all corners |

The Volterra model, the trim procedure and its mismatch run, the trim register, the layout and the planted faults are not built yet. They stand in signoff/pending with the rows that wait for them.

![S-parameters and noise figure at tt](doc/venla_tt.png)

## Using it

The sign-off tool `signoff` (installed here with the kit under PDK_ROOT and ngspice) is needed for every bench. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending, `signoff run` ends in SIGNOFF OPEN.

| command | what it does |
|---|---|
| `make sim` | every LNA bench at tt (`CORNER=ss_cold` for another), with the rows it meets or misses |
| `make test` | installs requirements.txt, runs pytest, `signoff run` on each configuration in signoff/, and prints signoff/pending |
| `make headroom CORNER=ss_cold` | Vds - Vdsat of MT, ST, Mcas, CTm's cascode, the vcas generator and every DAC cell at codes 0 and 7 |
| `make sizing` | gm/ID sweeps behind the core's sizes, g3 and g5 of ST at every corner |
| `python3 doc/plots.py` | regenerates doc/venla_tt.png |

Python packages come from requirements.txt. CI runs `.ci/run`, which checks for ngspice, signoff and the kit and then calls `make test`.

More detail is in doc/datasheet.rst, doc/design_review.rst and doc/failures.rst.
