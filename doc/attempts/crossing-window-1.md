# Input window at slow transistors with fast passives, attempt 1

Change: the vx reference and its pull-down are each four nfet_01v8 of 0.55/17.5 µm in series, in place of five of 0.55/20 µm. The stack behaves as one device of 1/127 against 1/182, so vx falls by 17.0 mV at ss_cold (599.2 mV to 582.2 mV), 18.6 mV at tt and 21.4 mV at ff_hot. vcm follows part of the way, because its pull-up reference sits on the vcn replica's tail, which is driven from vx. A single device longer than 20 µm is not possible, because the kit's nfet_01v8 bins end there (three of 0.55/23 µm were tried and gave no model).

Figures: the table gives both input windows with x held on vx from the response bench, before (commit 4b5deac for the crossings, the whole run on 714a626 for the corners) and after. The smallest window anywhere is now 65.5 mV, the upper one at ss_cold_fastrc, against 47.6 mV before.

| Corner or crossing | Lower before | Upper before | Lower after | Upper after |
|---|---|---|---|---|
| tt | 92.4 mV | 351.0 mV | 76.7 mV | 369.6 mV |
| ss_cold | 82.2 mV | 77.8 mV | 67.8 mV | 94.7 mV |
| ff_hot | 109.1 mV | 654.8 mV | 91.1 mV | 676.1 mV |
| ss_cold_fastrc | 87.3 mV | 47.6 mV | 72.0 mV | 65.5 mV |
| ff_hot_lowv | 107.7 mV | 300.8 mV | 89.8 mV | 321.9 mV |
| tt_vddd_low | 93.1 mV | 528.5 mV | 77.3 mV | 547.1 mV |
| tt_vdda_low | 91.8 mV | 173.7 mV | 76.1 mV | 192.2 mV |
| ss_cold_vddd_low | 83.4 mV | 432.1 mV | 68.9 mV | 449.2 mV |
| ss_cold_vdda_low | 82.2 mV | 77.8 mV | 67.8 mV | 94.7 mV |

x's equilibrium from the xeq bench stays within its limits. At ss_cold_fastrc, which the xeq bench had not been run at before, x settles 3.2 mV above vx and the smaller window there is 62.4 mV.

| Corner | x_eq_test_mv | x_eq_normal_mv | win_eq_mv before | win_eq_mv after |
|---|---|---|---|---|
| tt | 0.91 | 0.84 | 93.0 | 77.4 |
| ss_cold | -3.00 | -3.08 | 79.6 | 65.3 |
| ff_hot | -4.54 | -7.50 | 102.6 | 84.9 |
| ss_cold_fastrc | 3.19 | 3.11 | not run | 62.4 |

The step bench with the nominal circuit gave these figures.

| Corner | fhp_hz before | fhp_hz after | x_vs_vx_mv | offset_mv | Lower window | Upper window |
|---|---|---|---|---|---|---|
| tt | 15.177 | 15.252 | -0.08 | -0.11 | 76.6 mV | 369.7 mV |
| ss_cold | 14.827 | 14.911 | 0.99 | -1.44 | 68.6 mV | 93.7 mV |
| ff_hot | 15.530 | 15.598 | -1.87 | 2.13 | 89.5 mV | 677.9 mV |

Over the corners the gain stays at 19.87 to 19.93 dB and the bandwidth moves from 6.07 to 9.18 kHz to 6.07 to 9.17 kHz. The start-up bench gave 9.46, 7.67 and 12.44 nA, settling in 70, 60 and 9 µs (tt, ss_cold, ff_hot). loop at ss_cold gave phase margins of 89.3°, 84.7° and 78.6°, and noise gave 18.46 to 18.58 µVrms. The lowest swing margin is 279.8 mV above the output at ff_hot (step bench) and 280.4 mV at ff_hot_lowv, against 288 mV before, because vcm fell with vx, and the 260 mV target is still reached. Every row of every crossing was met, and doc/crossings.md gives the whole table.

The static benches kept their nodesets of 0.56 V on vx and x. vx now lies between 508 mV (ff_hot_lowv) and 597 mV (ss_cold_fastrc), and every static run converged with x within a microvolt of vx, so the nodesets were not moved.

Run: on commit cd281b8, `signoff sim signoff/crusa.toml BENCH --corner CORNER -j 1` for response, noise, xeq, startup and step (with `--samples 0`) at tt, ss_cold and ff_hot, and loop at ss_cold. core_gain ran through `signoff sim signoff/core.toml core`. response at every crossing and xeq at ss_cold_fastrc ran through signoff/crossings.toml, and the crossings through `.venv/bin/python tools/crossings.py --jobs 2`, which gives its command as `make crossings` in doc/crossings.md. The 16 mismatch samples of the step bench were not run.
