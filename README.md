# Crusa

Crusa is an always-on acoustic front end in SKY130. A fully differential, capacitively coupled amplifier gives a microphone signal 20 dB of gain, and each side's DC feedback is a sample-and-average feedback resistor (SAFR), so the high-pass corner is set by a clock and a capacitor ratio. A test mode raises the corner sixteen times so that a tester can fit it from a 12 ms step capture.

```
 inp ──||── x_p ──┬── OTA with CT CMFB ──┬── outp ──► test buffer ──► tpp
       C_in       ├──||── C_F ───────────┤ (fbp)
                  └── SAFR ◄─────────────┘      (outn mirrors outp)
 bias: beta multiplier ──► tails, cascodes, vcm, vx, buffer bias
 logic: 32 kHz clock ──► s1, s1b, chg, xfer, hold, bufen, ready
```

## Results

The last whole run was `.ci/run` on a clean clone of commit a3211c8 with an empty HOME, which took 12 minutes on 8 cores. It ended SIGNOFF OPEN. Every row that has a bench was met at every corner of its row, and the rows of the model, the logic's bench and its flow stand in signoff/pending because those parts are not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Midband gain at 1 kHz | 19 to 21 dB | 19.94 | 19.93 | 19.96 | met |
| Upper -3 dB bandwidth | at least 5 kHz | 10.2 kHz | 8.3 kHz | 12.7 kHz | met |
| Test-mode corner from a 12 ms step | 12.72 to 19.08 Hz | 15.73 | 15.33 | 15.71 | met |
| Test-mode corner, 16 mismatch samples at tt | 12.72 to 19.08 Hz | 15.47 to 15.98 | | | met |
| THD at 300 mVrms differential, 1 kHz | at most 1 % | 0.021 | 0.019 | 0.022 | met |
| Input noise, 100 Hz to 10 kHz, estimate | at most 40 µVrms | 17.6 | | | met |
| Analog power, clocks running, buffer off | at most 250 nW | 192 | | | met |
| Differential phase margin | at least 60° | 89.0 | 89.1 | 88.9 | met |
| Common-mode phase margin | at least 45° | 60.9 | 69.2 | 51.7 | met |
| Test buffer phase margin | at least 45° | 70.0 | 77.1 | 58.8 | met |
| Reference current after start-up | at least 2 nA | 9.43 | 7.67 | 12.40 | met |
| Reference settling after the ramp | at most 1000 µs | 31 | 71 | 7 | met |
| Test-mode corner, 70 °C over 0 °C (stretch) | at most 1.1 | 1.007 | | | met |
| Input noise (stretch) | at most 30 µVrms | 17.6 | | | met |
| CM sense error over ±260 mV (own row) | at most 20 mV | 14.2 | 15.1 | 6.4 | met |
| x against vx at release, 10 µs ramp (own row) | at most 10 mV | 0.51 | 6.03 | 0.75 | met |
| x against vx at release, 1 ms ramp (own row) | at most 10 mV | 0.63 | 0.33 | 0.75 | met |
| Normal-mode corner on the model | 0.792 to 1.188 Hz | | | | not built |
| Model against transistors | at most 10 % | | | | not built |
| Logic bench failures, flow violations and slack | 0 failures, 0 violations, slack at least 0 | | | | not built |

The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, high R and C) and ff_hot (ff, 1.98 V, 70 °C, low R and C). Every figure above comes from the schematic at transistor level, with estimated wire loads in place of the drawn core, which is not built yet. The noise figure is an estimate from .noise with the switches held static, so it leaves out sampled noise. What is not built or not met stands in signoff/pending with its reason.

## Set-up

You need ngspice 45, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command. `make venv` installs the pinned Python packages (numpy, scipy, pytest) into .venv. Only a last line of SIGNOFF PASS from `signoff` is signed off.

Run the tests:

    make test

Run the sign-off:

    make signoff

`.ci/run` does both on a clean clone, prints signoff/pending and fails on SIGNOFF FAIL or ERROR.

## Benches

Each bench is a plain ngspice deck under benches/ that `signoff run` simulates at the corners of its rows. The CPU time is that of one run on one thread at tt, measured with `signoff sim` while the other benches ran beside it.

| Bench | Figures | Method | CPU at tt |
|---|---|---|---|
| response | gain_db, bw_hz | .ac of the amplifier with the switches static | 2.4 s |
| noise | vn_uvrms | .noise of the same circuit, integrated from 100 Hz to 10 kHz and referred to the input | 2.3 s |
| loop | pm_dm_deg, pm_cm_deg, pm_buf_deg | Tian's method, with both loops broken between outp and fbp and between outn and fbn, and a buffer unit broken between its output and its feedback input, in test mode | 6.5 s |
| cmsense | cm_error_mv | DC sweep of the CM sense alone with fbp and fbn at vcm ± d, d up to 260 mV | 1.5 s |
| step | fhp_hz, fp_hz | Whole circuit in test mode, a 20 mV differential step at 5.2 ms, the test pads' 12 ms fitted by tools/fit_corner.py | 177 s |
| tempco | spread | The step deck at 0 °C and 70 °C, two ngspice runs side by side, by tools/tempco.py | 355 s for both |
| thd | thd_pct | Whole circuit in normal mode, a 1 kHz tone from release, harmonics 2 to 9 over four cycles from 1 ms after release, by tools/thd.py | 77 s |
| power | p_analog_nw | Whole circuit in normal mode, mean vdda current from 1 ms to 5 ms after release | 76 s |
| startup | iref_na, time_us | 10 µs and 1 ms supply ramps, the reference read through a probe tail unit on vbn | 5 s (63 s at ff_hot) |
| early_release_fast, early_release_slow | x_error_mv | Whole circuit from 0 V on a 10 µs or 1 ms ramp, reset released 40 µs after the supply is up, x against vx 2 µs after hold falls | 17 s and 21 s (198 s for the slow ramp at ff_hot) |

The step run exceeds its budget of 2.5 minutes by about a fifth. At ff_hot the start-up run and the slow early-release run exceed the 1 minute budget of a start-up run, because the first microseconds of the 1 ms ramp take nanosecond time steps. The tempco bench is a command that writes its own decks from benches/step.sp, because the co-simulated logic can run only once in each ngspice process.

signoff notes that the step, thd and power benches reach their starting point only through ngspice's transient fallback. Each of them starts in reset, which holds every node at its operating point for 2 ms before any figure is taken, and each checks x against vx in its window.

The response, noise and loop benches hold the switches static. Each x then has no DC path, so those decks tie it to vx through a 1 TH inductor, which carries the SAFR's DC level and is open above 1 Hz (6 TΩ at 1 Hz against 29 GΩ for C_x). A 1 kΩ resistor in series with each inductor, a 1 PΩ load on every node and a nodeset on the outputs let the operating point converge. At tt the 1 PΩ loads moved the bandwidth by 0.1 % and the noise by less than 0.01 %. Because both x nodes sit at vx, the differential loop is open at DC in these decks, so an input offset from a mismatch sample would rail the outputs, and these benches are run at the nominal corners only.

Every bench that runs the amplifier prints the input window of the inverter pair (win_lo_mv and win_hi_mv, each tail's V_DS less 0.1 V) and both swing margins (swing_lo_mv and swing_hi_mv, each cascode's headroom less 0.1 V at the output's level). The transient benches also print x against vx at the start of their window and give no figure beyond 10 mV.

## Logic

rtl/crusa_ctrl.sv makes the sampling phases, the transfer pulse and the hold sequence from the 32 kHz clock, and circuit/crusa_ctrl.spice runs it in ngspice through d_cosim with Icarus, driving the kit's buffer cells at transistor level. `make all` compiles it to build/crusa_ctrl.vvp. The fast-settle sequence, the transfer dither, the logic's own bench and its flow are not built yet.
