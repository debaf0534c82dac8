# Crossing runs

The sign-off corners (tt, ss_cold and ff_hot) move process, supply, temperature and passives together. The crossings below separate them where the specification's ranges allow: slow transistors with fast passives, fast transistors hot at the low supply, and the logic supply apart from the analog one. Each block's shortest bench runs once at every crossing, outside CI, and is judged against the rows that it feeds.

This page is written by tools/crossings.py from build/crossings/results.json. Do not edit it by hand.

## Running

You run every crossing with `make crossings`. It simulates each bench at each crossing through `signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0`, three at a time, and keeps each run's output in build/crossings/CROSSING/BENCH.log. It exits non-zero when a run crashes or a row's figure can't be read. A missed row is a result, so it is reported here and in the output without failing the command.

The figures below come from `make crossings` on commit 6bd7a7e (6bd7a7e42e8b78cbec1a8fe4b827e7206a7730ad), with no local changes. crusa_core is simulated from the extraction of its drawn layout and the other blocks from their schematics, at transistor level.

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
| ss_cold_fastrc | early_release_fast | x_error_mv 0.6186 | early_release_fast met | met |
| ss_cold_fastrc | loop | pm_dm_deg 89.28, pm_cm_deg 76.12, pm_buf_deg 70.97 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_fastrc | startup | iref_na 10.3, time_us 57.16 | startup_current met, startup_time met | met |
| ss_cold_fastrc | response | gain_db 19.93, bw_hz 8562, win_lo_mv 71.98, win_hi_mv 65.5, swing_lo_mv 398, swing_hi_mv 411.5 | gain met, bandwidth met | met |
| ss_cold_fastrc | cmsense | cm_error_mv 14.74 | cm_sense_linearity met | met |
| ff_hot_lowv | early_release_fast | x_error_mv 0.2146 | early_release_fast met | met |
| ff_hot_lowv | loop | pm_dm_deg 89.27, pm_cm_deg 67.71, pm_buf_deg 61.63 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ff_hot_lowv | startup | iref_na 11.9, time_us 21.58 | startup_current met, startup_time met | met |
| ff_hot_lowv | response | gain_db 19.93, bw_hz 8791, win_lo_mv 89.78, win_hi_mv 321.9, swing_lo_mv 269.2, swing_hi_mv 280.4 | gain met, bandwidth met | met |
| ff_hot_lowv | cmsense | cm_error_mv 7.652 | cm_sense_linearity met | met |
| tt_vddd_low | early_release_fast | x_error_mv 0.2487 | early_release_fast met | met |
| tt_vddd_low | loop | pm_dm_deg 89.31, pm_cm_deg 77.94, pm_buf_deg 70.45 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vddd_low | startup | iref_na 9.653, time_us 72.47 | startup_current met, startup_time met | met |
| tt_vddd_low | response | gain_db 19.91, bw_hz 7486, win_lo_mv 77.27, win_hi_mv 547.1, swing_lo_mv 340.3, swing_hi_mv 353.4 | gain met, bandwidth met | met |
| tt_vddd_low | cmsense | cm_error_mv 14.03 | cm_sense_linearity met | met |
| tt_vdda_low | early_release_fast | x_error_mv 1.427 | early_release_fast met | met |
| tt_vdda_low | loop | pm_dm_deg 89.3, pm_cm_deg 79.68, pm_buf_deg 72.57 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| tt_vdda_low | startup | iref_na 9.268, time_us 64.98 | startup_current met, startup_time met | met |
| tt_vdda_low | response | gain_db 19.9, bw_hz 7236, win_lo_mv 76.13, win_hi_mv 192.2, swing_lo_mv 338, swing_hi_mv 352.8 | gain met, bandwidth met | met |
| tt_vdda_low | cmsense | cm_error_mv 14.06 | cm_sense_linearity met | met |
| ss_cold_vddd_low | early_release_fast | x_error_mv 0.00845 | early_release_fast met | met |
| ss_cold_vddd_low | loop | pm_dm_deg 89.35, pm_cm_deg 83.43, pm_buf_deg 77 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vddd_low | startup | iref_na 8.021, time_us 89.12 | startup_current met, startup_time met | met |
| ss_cold_vddd_low | response | gain_db 19.87, bw_hz 6363, win_lo_mv 68.89, win_hi_mv 449.2, swing_lo_mv 391, swing_hi_mv 402.8 | gain met, bandwidth met | met |
| ss_cold_vddd_low | cmsense | cm_error_mv 14.75 | cm_sense_linearity met | met |
| ss_cold_vdda_low | early_release_fast | x_error_mv 1.235 | early_release_fast met | met |
| ss_cold_vdda_low | loop | pm_dm_deg 89.34, pm_cm_deg 84.72, pm_buf_deg 78.64 | dm_phase_margin met, cm_phase_margin met, buffer_phase_margin met | met |
| ss_cold_vdda_low | startup | iref_na 7.668, time_us 58.69 | startup_current met, startup_time met | met |
| ss_cold_vdda_low | response | gain_db 19.87, bw_hz 6068, win_lo_mv 67.81, win_hi_mv 94.69, swing_lo_mv 388.5, swing_hi_mv 401.8 | gain met, bandwidth met | met |
| ss_cold_vdda_low | cmsense | cm_error_mv 14.84 | cm_sense_linearity met | met |

## Swing margins

Each output must keep 260 mV of swing margin above and below its operating point at every corner and at fast, 70 °C and 1.62 V. The margin is each cascode's headroom less 0.1 V, printed by the response bench for outp. outn is the mirror side, and no mismatch is drawn in these runs, so its margins are the same. This is a design target, not a row.

| Crossing | Lower margin | Upper margin | Target |
|---|---|---|---|
| ss_cold_fastrc | 398 mV | 412 mV | reached |
| ff_hot_lowv | 269 mV | 280 mV | reached |
| tt_vddd_low | 340 mV | 353 mV | reached |
| tt_vdda_low | 338 mV | 353 mV | reached |
| ss_cold_vddd_low | 391 mV | 403 mV | reached |
| ss_cold_vdda_low | 388 mV | 402 mV | reached |

## Misses

Every run gave its figures, and every row that they feed was met at every crossing.
