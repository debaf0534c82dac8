# Crossing runs

The sign-off corners (tt, ss_cold and ff_hot) move process, supply, temperature and passives together. The crossings below separate them where the specification's ranges allow: slow transistors with fast passives, fast transistors hot at the low supply, and the logic supply apart from the analog one. Each block's shortest bench runs once at every crossing, outside CI, and is judged against the rows that it feeds.

This page is written by tools/crossings.py from build/crossings/results.json. Do not edit it by hand.

## Running

You run every crossing with `make crossings`. It simulates each bench at each crossing through `signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0`, three at a time, and keeps each run's output in build/crossings/CROSSING/BENCH.log. It exits non-zero when a run crashes or a row's figure can't be read. A missed row is a result, so it is reported here and in the output without failing the command.

The figures below come from `make crossings` on commit 4530112 (4530112a6b8fea35bf5cd7e5b4c07f0d75d0d130), with no local changes. Every figure is from the schematic at transistor level.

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
| ss_cold_fastrc | early_release_fast | x_error_mv 0.4622 | early_release_fast met | met |
| ss_cold_fastrc | loop | pm_dm_deg 89, pm_cm_deg 90.49, pm_buf_deg 69.19 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_fastrc | startup | iref_na 10.29, time_us 63.92 | startup_current met, startup_time met | met |
| ss_cold_fastrc | response | gain_db 19.96, bw_hz 11712, win_lo_mv 49.59, win_hi_mv 87.65, swing_lo_mv 405.8, swing_hi_mv 408.7 | gain met, bandwidth met | met |
| ss_cold_fastrc | cmsense | cm_error_mv 15.02 | cm_sense_linearity met | met |
| ff_hot_lowv | early_release_fast | x_error_mv 0.4839 | early_release_fast met | met |
| ff_hot_lowv | loop | pm_dm_deg 88.93, pm_cm_deg 89.36, pm_buf_deg 60.41 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ff_hot_lowv | startup | iref_na 11.87, time_us 21.92 | startup_current met, startup_time met | met |
| ff_hot_lowv | response | gain_db 19.96, bw_hz 11895, win_lo_mv 62.46, win_hi_mv 339.4, swing_lo_mv 277.4, swing_hi_mv 280.3 | gain met, bandwidth met | met |
| ff_hot_lowv | cmsense | cm_error_mv 5.961 | cm_sense_linearity met | met |
| tt_vddd_low | early_release_fast | x_error_mv 0.5789 | early_release_fast met | met |
| tt_vddd_low | loop | pm_dm_deg 102.1, pm_cm_deg 87.44, pm_buf_deg 68.19 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vddd_low | startup | iref_na 9.651, time_us 57.87 | startup_current met, startup_time met | met |
| tt_vddd_low | response | gain_db 19.94, bw_hz 10048, win_lo_mv 53.93, win_hi_mv 565.3, swing_lo_mv 348.1, swing_hi_mv 352.9 | gain met, bandwidth met | met |
| tt_vddd_low | cmsense | cm_error_mv 14.18 | cm_sense_linearity met | met |
| tt_vdda_low | early_release_fast | x_error_mv 0.8875 | early_release_fast met | met |
| tt_vdda_low | loop | pm_dm_deg 89.04, pm_cm_deg 89.63, pm_buf_deg 71.11 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vdda_low | startup | iref_na 9.257, time_us 38.65 | startup_current met, startup_time met | met |
| tt_vdda_low | response | gain_db 19.94, bw_hz 9708, win_lo_mv 53.01, win_hi_mv 210.1, swing_lo_mv 345.8, swing_hi_mv 351.6 | gain met, bandwidth met | met |
| tt_vdda_low | cmsense | cm_error_mv 14.2 | cm_sense_linearity met | met |
| ss_cold_vddd_low | early_release_fast | x_error_mv 0.598 | early_release_fast met | met |
| ss_cold_vddd_low | loop | pm_dm_deg 89.13, pm_cm_deg 89.57, pm_buf_deg 75.4 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vddd_low | startup | iref_na 8.015, time_us 74.32 | startup_current met, startup_time met | met |
| ss_cold_vddd_low | response | gain_db 19.92, bw_hz 8428, win_lo_mv 47.75, win_hi_mv 469.7, swing_lo_mv 398.5, swing_hi_mv 401.3 | gain met, bandwidth met | met |
| ss_cold_vddd_low | cmsense | cm_error_mv 15.02 | cm_sense_linearity met | met |
| ss_cold_vdda_low | early_release_fast | x_error_mv 0.9235 | early_release_fast met | met |
| ss_cold_vdda_low | loop | pm_dm_deg 89.12, pm_cm_deg 89.71, pm_buf_deg 77.11 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vdda_low | startup | iref_na 7.669, time_us 99.24 | startup_current met, startup_time met | met |
| ss_cold_vdda_low | response | gain_db 19.92, bw_hz 8031, win_lo_mv 46.88, win_hi_mv 114.8, swing_lo_mv 396, swing_hi_mv 399.6 | gain met, bandwidth met | met |
| ss_cold_vdda_low | cmsense | cm_error_mv 15.1 | cm_sense_linearity met | met |

## Swing margins

Each output must keep 260 mV of swing margin above and below its operating point at every corner and at fast, 70 °C and 1.62 V. The margin is each cascode's headroom less 0.1 V, printed by the response bench for outp. outn is the mirror side, and no mismatch is drawn in these runs, so its margins are the same. This is a design target, not a row.

| Crossing | Lower margin | Upper margin | Target |
|---|---|---|---|
| ss_cold_fastrc | 406 mV | 409 mV | reached |
| ff_hot_lowv | 277 mV | 280 mV | reached |
| tt_vddd_low | 348 mV | 353 mV | reached |
| tt_vdda_low | 346 mV | 352 mV | reached |
| ss_cold_vddd_low | 399 mV | 401 mV | reached |
| ss_cold_vdda_low | 396 mV | 400 mV | reached |

## Misses

Every run gave its figures, and every row that they feed was met at every crossing.
