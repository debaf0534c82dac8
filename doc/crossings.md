# Crossing runs

The sign-off corners (tt, ss_cold and ff_hot) move process, supply, temperature and passives together. The crossings below separate them where the specification's ranges allow: slow transistors with fast passives, fast transistors hot at the low supply, and the logic supply apart from the analog one. Each block's shortest bench runs once at every crossing, outside CI, and is judged against the rows that it feeds.

This page is written by tools/crossings.py from build/crossings/results.json. Do not edit it by hand.

## Running

You run every crossing with `make crossings`. It simulates each bench at each crossing through `signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0`, three at a time, and keeps each run's output in build/crossings/CROSSING/BENCH.log. It exits non-zero when a run crashes or a row's figure can't be read. A missed row is a result, so it is reported here and in the output without failing the command.

The figures below come from `make crossings` on commit 07dcf3b (07dcf3b2a63685466e0b9ee646f86b6e53ff761d), with no local changes. Every figure is from the schematic at transistor level.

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
| ss_cold_fastrc | early_release_fast | x_error_mv 1.058 | early_release_fast met | met |
| ss_cold_fastrc | loop | pm_dm_deg 89, pm_cm_deg 54.02, pm_buf_deg 69.19 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_fastrc | startup | iref_na 10.29, time_us 69.15 | startup_current met, startup_time met | met |
| ss_cold_fastrc | response | gain_db 19.96, bw_hz 11712, win_lo_mv 49.6, win_hi_mv 87.65, swing_lo_mv 407.9, swing_hi_mv 406.6 | gain met, bandwidth met | met |
| ss_cold_fastrc | cmsense | cm_error_mv 15.02 | cm_sense_linearity met | met |
| ff_hot_lowv | early_release_fast | x_error_mv 0.4502 | early_release_fast met | met |
| ff_hot_lowv | loop | pm_dm_deg 88.93, pm_cm_deg 52.18, pm_buf_deg 60.41 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ff_hot_lowv | startup | iref_na 11.89, time_us 23.76 | startup_current met, startup_time met | met |
| ff_hot_lowv | response | gain_db 19.96, bw_hz 11895, win_lo_mv 62.46, win_hi_mv 339.4, swing_lo_mv 279.5, swing_hi_mv 278.2 | gain met, bandwidth met | met |
| ff_hot_lowv | cmsense | cm_error_mv 5.961 | cm_sense_linearity met | met |
| tt_vddd_low | early_release_fast | x_error_mv 0.6944 | early_release_fast met | met |
| tt_vddd_low | loop | pm_dm_deg 89.04, pm_cm_deg 58.11, pm_buf_deg 68.96 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vddd_low | startup | iref_na 9.652, time_us 59.77 | startup_current met, startup_time met | met |
| tt_vddd_low | response | gain_db 19.94, bw_hz 10048, win_lo_mv 53.93, win_hi_mv 565.3, swing_lo_mv 350.2, swing_hi_mv 350.8 | gain met, bandwidth met | met |
| tt_vddd_low | cmsense | cm_error_mv 14.18 | cm_sense_linearity met | met |
| tt_vdda_low | early_release_fast | x_error_mv 0.0696 | early_release_fast met | met |
| tt_vdda_low | loop | pm_dm_deg 89.04, pm_cm_deg 60.81, pm_buf_deg 71.11 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vdda_low | startup | iref_na 9.262, time_us 45.67 | startup_current met, startup_time met | met |
| tt_vdda_low | response | gain_db 19.94, bw_hz 9708, win_lo_mv 53.01, win_hi_mv 210.1, swing_lo_mv 347.9, swing_hi_mv 349.5 | gain met, bandwidth met | met |
| tt_vdda_low | cmsense | cm_error_mv 14.2 | cm_sense_linearity met | met |
| ss_cold_vddd_low | early_release_fast | x_error_mv 4.312 | early_release_fast met | met |
| ss_cold_vddd_low | loop | pm_dm_deg 89.13, pm_cm_deg 64.24, pm_buf_deg 75.4 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vddd_low | startup | iref_na 8.021, time_us 77.6 | startup_current met, startup_time met | met |
| ss_cold_vddd_low | response | gain_db 19.92, bw_hz 8429, win_lo_mv 47.75, win_hi_mv 469.7, swing_lo_mv 400.6, swing_hi_mv 399.2 | gain met, bandwidth met | met |
| ss_cold_vddd_low | cmsense | cm_error_mv 15.02 | cm_sense_linearity met | met |
| ss_cold_vdda_low | early_release_fast | x_error_mv 3.326 | early_release_fast met | met |
| ss_cold_vdda_low | loop | pm_dm_deg 89.12, pm_cm_deg 67.45, pm_buf_deg 77.11 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vdda_low | startup | iref_na 7.666, time_us 71.79 | startup_current met, startup_time met | met |
| ss_cold_vdda_low | response | gain_db 19.92, bw_hz 8031, win_lo_mv 46.88, win_hi_mv 114.8, swing_lo_mv 398.1, swing_hi_mv 397.6 | gain met, bandwidth met | met |
| ss_cold_vdda_low | cmsense | cm_error_mv 15.1 | cm_sense_linearity met | met |

## Swing margins

Each output must keep 260 mV of swing margin above and below its operating point at every corner and at fast, 70 °C and 1.62 V (Crusa architecture, Budgets). The margin is each cascode's headroom less 0.1 V, printed by the response bench for outp. outn is the mirror side, and no mismatch is drawn in these runs, so its margins are the same. This is a design target, not a row.

| Crossing | Lower margin | Upper margin | Target |
|---|---|---|---|
| ss_cold_fastrc | 408 mV | 407 mV | reached |
| ff_hot_lowv | 280 mV | 278 mV | reached |
| tt_vddd_low | 350 mV | 351 mV | reached |
| tt_vdda_low | 348 mV | 350 mV | reached |
| ss_cold_vddd_low | 401 mV | 399 mV | reached |
| ss_cold_vdda_low | 398 mV | 398 mV | reached |

## Misses

Every run gave its figures, and every row that they feed was met at every crossing.
