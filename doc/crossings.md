# Crossing runs

The sign-off corners (tt, ss_cold and ff_hot) move process, supply, temperature and passives together. The crossings below separate them where the specification's ranges allow: slow transistors with fast passives, fast transistors hot at the low supply, and the logic supply apart from the analog one. Each block's shortest bench runs once at every crossing, outside CI, and is judged against the rows that it feeds.

This page is written by tools/crossings.py from build/crossings/results.json. Do not edit it by hand.

## Running

You run every crossing with `make crossings`. It simulates each bench at each crossing through `signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0`, three at a time, and keeps each run's output in build/crossings/CROSSING/BENCH.log. It exits non-zero when a run crashes or a row's figure can't be read. A missed row is a result, so it is reported here and in the output without failing the command.

The figures below come from `make crossings` on commit 4b5deac (4b5deac1c76ece6d428d957525546492bbf2cd09), with no local changes. crusa_core is simulated from the extraction of its drawn layout and the other blocks from their schematics, at transistor level.

## Crossings

| Crossing | Process | Temperature | vdda | vddd | Passives |
|---|---|---|---|---|---|
| ss_cold_fastrc | ss | 0 °C | 1.62 V | 1.62 V | low R, low C |
| ff_hot_lowv | ff | 70 °C | 1.62 V | 1.62 V | low R, low C |
| tt_vddd_low | tt | 27 °C | 1.98 V | 1.62 V | typical |
| tt_vdda_low | tt | 27 °C | 1.62 V | 1.98 V | typical |
| ss_cold_vddd_low | ss | 0 °C | 1.98 V | 1.62 V | high R, high C |
| ss_cold_vdda_low | ss | 0 °C | 1.62 V | 1.98 V | high R, high C |

The corner's vdd sets vdda, and its vddd parameter sets the logic supply, which feeds the phase logic, its kit buffers and the switch drivers. The split supplies run at tt and 27 °C, and again at ss_cold's process, temperature and passives, where x lies furthest from vx at release.

## Benches

| Block | Bench | Rows |
|---|---|---|
| logic, SAFR and switches | early_release_fast | early_release_fast |
| test buffer, with the OTA's two loops | loop | dm_phase_margin, cm_phase_margin, buffer_phase_margin |
| bias | startup | startup_current, startup_time |
| OTA and core | response | gain, bandwidth |
| CM sense | cmsense | cm_sense_linearity |

The step bench is the only other one that runs the test buffer, and it takes about 3 minutes, so loop stands in for the buffer. early_release_fast is the shortest run of the whole circuit with its co-simulated logic. It brings the supplies up, releases hold and compares x with vx 2 µs later, but it does not follow the SAFR's transfers in normal mode as the power and thd benches do.

## Results

| Crossing | Bench | Figures | Rows | Status |
|---|---|---|---|---|
| ss_cold_fastrc | early_release_fast | x_error_mv 0.4586 | early_release_fast met | met |
| ss_cold_fastrc | loop | pm_dm_deg 89.29, pm_cm_deg 77.87, pm_buf_deg 71.52 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_fastrc | startup | iref_na 10.3, time_us 59.3 | startup_current met, startup_time met | met |
| ss_cold_fastrc | response | gain_db 19.93, bw_hz 8550, win_lo_mv 87.28, win_hi_mv 47.64, swing_lo_mv 393.6, swing_hi_mv 417.5 | gain met, bandwidth met | met |
| ss_cold_fastrc | cmsense | cm_error_mv 14.59 | cm_sense_linearity met | met |
| ff_hot_lowv | early_release_fast | x_error_mv 0.0352 | early_release_fast met | met |
| ff_hot_lowv | loop | pm_dm_deg 89.27, pm_cm_deg 69.1, pm_buf_deg 62.3 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ff_hot_lowv | startup | iref_na 11.9, time_us 22.33 | startup_current met, startup_time met | met |
| ff_hot_lowv | response | gain_db 19.93, bw_hz 8795, win_lo_mv 107.7, win_hi_mv 300.8, swing_lo_mv 263.6, swing_hi_mv 288.3 | gain met, bandwidth met | met |
| ff_hot_lowv | cmsense | cm_error_mv 8.769 | cm_sense_linearity met | met |
| tt_vddd_low | early_release_fast | x_error_mv 0.3053 | early_release_fast met | met |
| tt_vddd_low | loop | pm_dm_deg 89.31, pm_cm_deg 78.88, pm_buf_deg 71.11 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vddd_low | startup | iref_na 9.653, time_us 71.85 | startup_current met, startup_time met | met |
| tt_vddd_low | response | gain_db 19.91, bw_hz 7489, win_lo_mv 93.07, win_hi_mv 528.5, swing_lo_mv 335.6, swing_hi_mv 359.9 | gain met, bandwidth met | met |
| tt_vddd_low | cmsense | cm_error_mv 13.93 | cm_sense_linearity met | met |
| tt_vdda_low | early_release_fast | x_error_mv 1.33 | early_release_fast met | met |
| tt_vdda_low | loop | pm_dm_deg 89.3, pm_cm_deg 80.57, pm_buf_deg 73.2 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vdda_low | startup | iref_na 9.268, time_us 67.16 | startup_current met, startup_time met | met |
| tt_vdda_low | response | gain_db 19.9, bw_hz 7238, win_lo_mv 91.81, win_hi_mv 173.7, swing_lo_mv 333.3, swing_hi_mv 359.4 | gain met, bandwidth met | met |
| tt_vdda_low | cmsense | cm_error_mv 13.97 | cm_sense_linearity met | met |
| ss_cold_vddd_low | early_release_fast | x_error_mv 0.0727 | early_release_fast met | met |
| ss_cold_vddd_low | loop | pm_dm_deg 89.35, pm_cm_deg 83.96, pm_buf_deg 77.53 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vddd_low | startup | iref_na 8.018, time_us 90.38 | startup_current met, startup_time met | met |
| ss_cold_vddd_low | response | gain_db 19.87, bw_hz 6365, win_lo_mv 83.44, win_hi_mv 432.1, swing_lo_mv 386.9, swing_hi_mv 408.6 | gain met, bandwidth met | met |
| ss_cold_vddd_low | cmsense | cm_error_mv 14.62 | cm_sense_linearity met | met |
| ss_cold_vdda_low | early_release_fast | x_error_mv 1.287 | early_release_fast met | met |
| ss_cold_vdda_low | loop | pm_dm_deg 89.34, pm_cm_deg 85.24, pm_buf_deg 79.13 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vdda_low | startup | iref_na 7.668, time_us 58.57 | startup_current met, startup_time met | met |
| ss_cold_vdda_low | response | gain_db 19.87, bw_hz 6065, win_lo_mv 82.24, win_hi_mv 77.75, swing_lo_mv 384.3, swing_hi_mv 407.6 | gain met, bandwidth met | met |
| ss_cold_vdda_low | cmsense | cm_error_mv 14.71 | cm_sense_linearity met | met |

## Swing margins

Each output must keep 260 mV of swing margin above and below its operating point at every corner and at fast, 70 °C and 1.62 V. The margin is each cascode's headroom less 0.1 V, printed by the response bench for outp. outn is the mirror side, and no mismatch is drawn in these runs, so its margins are the same. This is a design target, not a row.

| Crossing | Lower margin | Upper margin | Target |
|---|---|---|---|
| ss_cold_fastrc | 394 mV | 417 mV | reached |
| ff_hot_lowv | 264 mV | 288 mV | reached |
| tt_vddd_low | 336 mV | 360 mV | reached |
| tt_vdda_low | 333 mV | 359 mV | reached |
| ss_cold_vddd_low | 387 mV | 409 mV | reached |
| ss_cold_vdda_low | 384 mV | 408 mV | reached |

## Misses

Every run gave its figures, and every row that they feed was met at every crossing.
