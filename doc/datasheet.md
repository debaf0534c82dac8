# Crusa datasheet

Crusa is an always-on acoustic front end for SKY130. It takes a differential microphone signal through input capacitors and gives it 20 dB of gain in a fully differential, capacitively coupled amplifier with 1 pF on each output. The DC feedback of each side is a sample-and-average feedback resistor (SAFR), a small capacitor that moves charge from a filtered copy of the output to the amplifier's input node once per feedback period. The high-pass corner is therefore set by the 32 kHz clock and a capacitor ratio, not by a pseudo-resistor, and it holds over process and temperature. At 1.8 V and 27 °C the part draws about 281 nW whenever it runs: 224 nW from vdda, 49 nW in the phase logic and 8 nW in the phase buffers on vddd (Power).

A two-bit setting selects one of four normal-mode corners from 0.25 Hz to 3.96 Hz by the feedback rate. A test mode raises the feedback rate to 4 kHz, sixteen times the specification's 250 Hz, which moves the corner from about 1 Hz to about 15 Hz, so that a tester can fit it from a 12 ms step capture on two buffered test pads.

```
 inp ──||── x_p ──┬── OTA with CT CMFB ──┬── outp ──► test buffer ──► tpp
       C_in       ├──||── C_F ───────────┤
                  └── SAFR ◄─────────────┘      (outn mirrors outp)
 bias: beta multiplier ──► tails, cascodes, vcm, vx, buffer bias
 logic: 32 kHz clock ──► s1, s1b, chg, xfer, hold, bufen, ready
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| inp, inn | in | Differential input, coupled through C_in (about 6.4 pF a side with its wiring) |
| outp, outn | out | Amplifier outputs, designed for 1 pF each |
| tpp, tpn | out | Test buffer outputs, high impedance in normal mode |
| clk | in | 32.000 kHz clock |
| rst_n | in | Reset, active low |
| test | in | Test mode, active high, synchronised inside |
| corner[1:0] | in | Normal-mode corner setting, synchronised inside, held at one code for at least two clock periods |
| ready | out | High once the feedback rate has reached its final value |
| vdda, vssa | supply | Analog supply |
| vddd, vssd | supply | Logic supply, for the phase logic and the switch drivers |

## Operating conditions

| Parameter | Range |
|---|---|
| vdda | 1.62 V to 1.98 V |
| vddd | 1.62 V to 1.98 V, independent of vdda |
| Temperature | 0 °C to 70 °C |
| Load on each output | 1 pF |
| Load on each test pad | up to 50 pF and 1 MΩ to vssa (a tester channel) |
| Clock | 32.000 kHz, full vddd swing, running whenever vdda is up |
| Reset | rst_n low whenever vddd is below 1.62 V |
| Input common mode | any level within the supplies, settled before hold falls, because the input is capacitively coupled |

There is no trim. Every figure below is untrimmed.

## Operation

While rst_n is low, every node is held at its operating point: each input node x is held at vx, outp is shorted to outn, the SAFR's capacitors sit on the outputs and the test buffer is off (bufen is low in reset). After rst_n rises, a two-flop synchroniser releases the logic, and hold stays high for a further 2 ms so that the bias can start and x can settle. Drive the input common mode to its final level before hold falls, because only the SAFR moves it afterwards, with a time constant of seconds in normal mode.

The bias block gives the logic a bias-good flag, which is low while its reference is not running, with vdda at 0 V too, and which it pulls low when vdda falls faster than a copy of its level over the last 5 µs. A low flag resets the logic as rst_n does, and hold ends 2 ms after the later of the two rises. The flag rises once the reference runs, before vdda reaches 1.62 V, so when vdda ramps slowly after rst_n is released (over 1 ms, for example), hold falls less than 2 ms after vdda is in its range. vdda may come up before or after rst_n is released, and a dip of vdda puts the part back in hold, after which the sequence starts over. vddd must be up before rst_n is released, and rst_n must be low whenever vddd is below 1.62 V, as for any logic reset. With vddd at 0 V and vdda up, no switch conducts, and vdda draws within 10 nA of its current in reset. Keep the clock running whenever vdda is up, because without transfers x's common mode drifts by leakage (about 7 mV/s at 70 °C, an estimate), and reset the part after the clock has stopped.

When hold falls, the feedback rate f_fb starts at 16 kHz and halves after every 16 transfers until it reaches its final rate. ready then rises and stays high until the next reset.

| Mode | test | corner[1:0] | f_fb | High-pass corner | ready after hold falls |
|---|---|---|---|---|---|
| Normal | low | 00 | 250 Hz | 0.99 Hz nominal | 63 ms |
| Normal | low | 01 | 500 Hz | 1.98 Hz nominal | 31 ms |
| Normal | low | 10 | 1 kHz | 3.96 Hz nominal | 15 ms |
| Normal | low | 11 | 62.5 Hz | 0.25 Hz nominal | 255 ms |
| Test | high | any | 4 kHz | 15.9 Hz nominal | 3 ms |

The corner setting scales the normal-mode corner with f_fb, so the part offers four corners from 0.25 Hz to 3.96 Hz, and 00 is the specification's. Test mode runs at 4 kHz whatever the setting, so a tester's reading relates to each setting by the ratio of the rates. corner passes a two-flop synchroniser, and a code is taken once two clock edges in a row have read it, so a change of both bits that settle on different edges never acts as the code between. A change of the setting in normal mode takes effect at the next sample-period boundary and starts a whole feedback period at the new rate, without cutting a pulse. Before ready the fast settle steps up to the new setting's rate, and after ready the rate moves to it at once. The lowest rate is 62.5 Hz, because leakage out of x moves x's common mode by I_leak/(f_fb·C_R), with C_R the capacitance that returns x to vx at each transfer, and at 62.5 Hz and 70 °C the xeq bench puts x 17.0 mV below vx at ff_hot, of which 12.7 mV is the leakage's, against the 20 mV that x's steady state may stray. A rate of 31.25 Hz would double the leakage's share.

The corner follows f_hp = f_fb·C_C/(2π·C_F)/(1 + (f_fb/f_s)·C_C/C_A), where f_s = 16 kHz is the sampling rate of the SAFR's pre-filter, C_C is the transfer capacitor with its parasitics, C_F the feedback capacitor and C_A the sampling capacitor. The divisor is about 1.036 in test mode and 1.002 in normal mode with the drawn core's effective C_C, so the normal-mode corner is the test-mode corner divided by 16 and multiplied by about 1.034. The model gives both corners from block simulations of the extracted core at each corner (Real-number model).

A transfer occurs exactly once in every feedback period. In normal mode it comes in a sample period picked by a 16-bit LFSR. The dither breaks the fixed phase at which C_C would otherwise sample a tone at a multiple of f_fb (1 kHz is four times the normal-mode f_fb), which would otherwise leave a DC offset on the outputs. In test mode the transfer comes in the first sample period of its feedback period, so that the tester's reading does not depend on when it applies its step. A change of test takes effect at the next sample-period boundary and never cuts a pulse. The test buffer is on only in test mode.

Each transfer also returns x's common mode to vx. The middle node of the transfer switch is reset to vx in every sample period and carries four capacitor units, and two small devices on it give back the switches' own charge, so x's common mode settles within a few millivolts of vx in both modes, with the leakage at 70 °C included.

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of commit b26300f, which ran `signoff run` on both sign-off configurations. The THD moved from the run on commit 0a29493 (0.063 % at worst). The logic's LFSR now steps once a feedback period, which changes the normal-mode dither that the THD deck runs, but the change was not isolated. signoff/core.toml ended SIGNOFF PASS, and signoff/crusa.toml ended SIGNOFF OPEN with one row missed, which the table marks, so the design is not signed off. crusa_core (the OTA, every capacitor and the switches) was simulated from its drawn layout, extracted with capacitance only. The bias, the test buffer and the kit's buffer cells that drive the phases were simulated from their schematics at transistor level. The corners are tt (1.8 V, 27 °C), ss_cold (ss, 1.62 V, 0 °C, high R and C) and ff_hot (ff, 1.98 V, 70 °C, low R and C).

| Parameter | Condition | Limit | Worst | Range over the corners | Source |
|---|---|---|---|---|---|
| Midband gain | 1 kHz, differential | 19 to 21 dB | 19.87 dB | 19.87 to 19.93 dB | extracted core |
| Upper −3 dB bandwidth | | at least 5 kHz | 6.07 kHz | 6.07 to 9.17 kHz | extracted core |
| Test-mode corner | 12 ms step, fitted | 12.72 to 19.08 Hz | 14.38 Hz | 14.38 to 15.60 Hz (15.02 Hz at tt) | extracted core |
| Test-mode corner over mismatch | 16 samples at tt | 12.72 to 19.08 Hz | 14.84 Hz | 14.84 to 15.21 Hz | extracted core |
| Normal-mode corner | step on the model | 0.792 to 1.188 Hz | 0.946 Hz | 0.946 to 1.005 Hz | model |
| Normal-mode corner, settings 01, 10 and 11 (own rows) | step on the model | nominal within 20 % | −6.2 % | −6.2 to +1.7 % | model |
| Model against transistors | test-mode corner | at most 10 % | 0.99 % | 0.60 to 0.99 % | model and extracted core |
| Spread of the 12 ms capture | steps 5.2 ms to 30 ms after reset | at most 1 % | 0.36 % | 0.24 to 0.36 % | model |
| 12 ms capture against a 60 ms record | | at most 2 % | 0.32 % | 0.27 to 0.32 % | model |
| THD | 300 mVrms differential output, 1 kHz | at most 1 % | 0.081 % | 0.078 to 0.081 % | extracted core |
| Input noise | 100 Hz to 10 kHz, tt, .noise estimate | at most 40 µVrms | 18.5 µVrms | | extracted core |
| Analog power | tt, clocks running, buffer off | at most 250 nW | 224 nW | | extracted core |
| Logic power (own row) | tt, routed, activity after ready | at most 60 nW | 49.0 nW | | flow |
| Differential phase margin | | at least 60° | 89.3° | 89.3 to 89.3° | extracted core |
| Common-mode phase margin | | at least 45° | 65.6° | 65.6 to 84.7° | extracted core |
| Test buffer phase margin | 50 pF and 1 MΩ | at least 45° | 59.9° | 59.9 to 78.6° | schematic buffer, extracted core |
| Reference current | after 10 µs and 1 ms supply ramps | at least 2 nA | 7.67 nA | 7.67 to 12.44 nA | schematic bias |
| Reference settling | after the ramp | at most 1000 µs | 70 µs | 8 to 70 µs | schematic bias |
| x against vx as hold falls | 10 µs and 1 ms ramps | at most 10 mV | 0.77 mV | 0.14 to 0.77 mV | extracted core |
| x's steady state against vx | test mode, and 250 Hz with the leakage | −20 to 20 mV | −7.5 mV | −7.5 to 0.9 mV | extracted core |
| x's steady state against vx | 500 Hz, 1 kHz and 62.5 Hz settings, with the leakage (own rows) | −20 to 20 mV | −17.0 mV | −17.0 to 0.9 mV | extracted core |
| Smaller input window at x's steady state | every rate | at least 50 mV | 65.1 mV | 65.1 to 77.3 mV | extracted core |
| Output offset before the step | 16 samples at tt | −30 to 30 mV | −26.1 mV | −26.1 to 21.7 mV | extracted core |
| Settled output offset | 16 samples at tt, test mode | −30 to 30 mV | 21.2 mV | −10.1 to 21.2 mV | extracted core |
| x against vx as hold falls | vdda late, vddd late, vdda dip | at most 10 mV | 0.77 mV | 0.04 to 0.77 mV | extracted core |
| vdda up to hold's fall | vdda late with a 10 µs edge, vddd late, vdda dip | at least 2 ms | 2.06 ms | 2.06 to 4.46 ms | extracted core |
| ready high with vdda under 1.5 V | vdda late and vddd late | 0 µs | 0 µs | | extracted core |
| ready high with vdda under 1.5 V | vdda to 0 V in 10 µs for 200 µs | 0 µs | 1.30 µs, missed | 0 to 1.30 µs | extracted core |
| vdda's current with vddd at 0 V | over its current in reset | at most 100 nA | 7.1 nA | 6.3 to 7.1 nA | extracted core |
| Test-mode corner, 70 °C over 0 °C | tt | at most 1.1 (stretch) | 1.005 | | extracted core |
| Logic testbench and reset test | RTL in Icarus | 0 failures | 0 | | RTL |
| Stock flow on sky130hd | slow and fast corners, 5 % derate | 0 violations, slack at least 0 | 0 violations, setup 19.42 ns, hold 0.116 ns | | flow |

The core measures 228 µm by 294 µm (66,969 µm²). The logic is 71 flip-flops and 3 clock gates of sky130_fd_sc_hd.

### Power

| Part | Supply | Power at tt | How it is measured |
|---|---|---|---|
| Amplifier, bias and the test buffer off | vdda | 224 nW | power bench, mean vdda current from 1 ms to 5 ms after hold falls in normal mode |
| Phase logic, routed | vddd | 49.0 nW | flow bench, OpenROAD's report with the tt Liberty, the routed parasitics and the activity of a gate-level simulation of 64 ms of normal mode after ready |
| Phase buffers and the bias-good flag's last stages | vddd | 7.9 nW | power bench, on the line through its means at the fast settle's 8 kHz and 4 kHz rates, taken to 250 Hz |
| Always-on total | | 281 nW | |

The logic's 49.0 nW is 29.1 nW in its flip-flops, 7.0 nW in its clock tree, 10.7 nW in its gates and 2.1 nW of leakage (doc/logic_power.md). Before its clocks were gated it drew 240 nW. The registers that change at most once a sample period take gated clocks from the kit's clock-gate cell, and the tree is eleven clkbuf_2 on the gated clocks alone. The switches' gate drivers sit on vdda, so they count in the analog figure. The benches give the power at tt alone. Over a 1 ms window in the fast settle, the report read 120.4 nW against 80.9 nW from the routed cells at transistor level in ngspice, so the report may overstate the logic's power (doc/logic_power.md).

## Test-mode procedure

A tester measures the high-pass corner in test mode from one step.

1. Hold rst_n low with test high and the clock running, and bring the inputs to their common mode.
2. Release rst_n. hold falls about 2.05 ms after the later of rst_n's release and the bias-good flag's rise, and ready rises 3 ms after that.
3. At any time after ready is high, apply a differential input step of 20 mV (10 mV on each input in opposite directions).
4. Capture tpp − tpn for 12 ms from the step, with at least 100 samples.
5. Fit the capture with tools/fit_corner.py, which fits the loop's step response y(t) = A·L⁻¹{(s + ω_p)/(s² + s·ω_p·(1 + k) + ω_hp·ω_p)} + offset with A, ω_hp, ω_p, k and the offset free, and reports f_hp = ω_hp/2π:

        .venv/bin/python tools/fit_corner.py capture.txt --step STEP_TIME --length 12e-3

   The capture is a text file of time and voltage columns, and STEP_TIME is the time of the step in the capture's own time base. The fit leaves out the first 0.2 ms after the step.
6. Accept the part when f_hp lies between 12.72 Hz and 19.08 Hz.

A single-exponential fit is biased by more than the window allows, because the SAFR's pre-filter puts a second pole about ten times above the corner. The loop is (ω_hp/s + k)·ω_p/(s + ω_p), where k is a small direct part, under 1 % either way: C_B's wiring to x adds to it, and the amplifier's settling within the slot in which C_A samples the output takes from it. The fit prints ω_p/2π as fp_hz and k as direct_pct, and fails when k exceeds 10 %. A fit with k held at zero read 2.1 % high at ss_cold over 12 ms against a 60 ms record (doc/failures/fit-tied-zero.md). Test mode keeps its transfer in the first sample period of each feedback period, so the reading does not depend on when the step comes. On the model, captures of steps from 5.2 ms to 30 ms after reset read within 0.36 % of each other at every corner, and within 0.32 % of the corner of a 60 ms record (the model_alone bench). On the transistors a step deck run to 65.75 ms read 14.299 Hz over 12 ms and 14.317 Hz over 60 ms at ss_cold, and 14.952 Hz and 14.923 Hz at tt (doc/attempts/capture-error-2.md).

## Real-number model

model/crusa_model.sv is a real-number SystemVerilog model of the whole amplifier that contains the logic itself, so the phases, the fast settle and the dither are the real ones. Each OTA side is a transconductor with its output resistance and load and a common-mode loop, and each SAFR is charge conservation on its capacitors at every phase edge.

`make all` builds it into build/crusa_model.vvp, and you run it with plusargs:

    vvp -n build/crusa_model.vvp +test=1 +step_s=5.2e-3 +step_v=0.02 +stop_s=17.3e-3 +record=step.txt

| Plusarg | Meaning | Default |
|---|---|---|
| test | 1 for test mode, 0 for normal mode | 1 |
| corner | the corner setting, 0 to 3 for codes 00 to 11 | 0 |
| step_s, step_v | time and size of a differential input step | 5.2 ms, 0 V |
| tone_hz, tone_v | frequency and differential peak of an input tone from time 0 | 1 kHz, 0 V |
| stop_s | length of the run | 17.3 ms |
| record | file of time, differential output, x's common mode against vx and the differential voltage on C_B | model.txt |

Every circuit parameter is a plusarg too, and the defaults are rounded tt values. doc/model.md gives the equations and the full list. The model bench (tools/model_bench.py) reads the parameters at each corner from block simulations of the extracted core: the capacitances from the extraction, the OTA's transconductance, output conductance and loads from an .ac of the core, the common-mode loop from Tian's method, C_C's effective value and each side's injected charge from two transients of one transfer, the charge that the transfer switch's middle node returns to vx from a third with x held 30 mV off vx, and each side's leakage out of x from the current in the OTA deck's ties at its operating point. It then runs the model and the transistor step side by side.

In the run of the results table the model bench gave the following.

| Corner | Normal-mode corner, model | Test-mode corner, model | Test-mode corner, transistors | Agreement |
|---|---|---|---|---|
| tt | 0.974 Hz | 14.88 Hz | 15.02 Hz | 0.99 % |
| ss_cold | 0.946 Hz | 14.30 Hz | 14.38 Hz | 0.60 % |
| ff_hot | 1.005 Hz | 15.49 Hz | 15.60 Hz | 0.69 % |

The model_alone bench runs the model in normal mode at each of the other settings too, with a step after ready and a record of several time constants (the run of the results table).

| corner[1:0] | f_fb | Nominal | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| 00 | 250 Hz | 0.99 Hz | 0.974 Hz | 0.946 Hz | 1.005 Hz | 0.792 to 1.188 Hz |
| 01 | 500 Hz | 1.98 Hz | 1.952 Hz | 1.880 Hz | 2.013 Hz | 1.584 to 2.376 Hz |
| 10 | 1 kHz | 3.96 Hz | 3.854 Hz | 3.716 Hz | 4.000 Hz | 3.168 to 4.752 Hz |
| 11 | 62.5 Hz | 0.2475 Hz | 0.2425 Hz | 0.2355 Hz | 0.2501 Hz | 0.198 to 0.297 Hz |

`make records` runs the records that are too long for transistors on the tt parameters in model/params_tt.txt, and the lowest setting's power-up on the ff_hot parameters in model/params_ff_hot.txt, and writes doc/model_records.md. The parameters come from the model_alone bench of the run on commit 0a29493, and the records ran on commit da557f3 with that run's xeq figures for comparison. The logic's clock gating came after them and changes no output of the logic (doc/logic_power.md).

| Record | Result |
|---|---|
| Normal-mode power-up | x's common mode 1.40 mV above vx over the last of 10 s, against 0.84 mV from the xeq bench on the transistors, and the differential output offset within 0.1 mV of its final 4.3 mV after 0.24 s |
| Power-up at 62.5 Hz, ff_hot | x's common mode 16.92 mV below vx over the last of 10 s, against 16.99 mV from the xeq bench, within 1 mV of its final level after 3.9 s, and the output offset at 8.4 mV |
| THD at 1 kHz, 50 to 500 mVrms output | 0.009 % to 0.013 % (the model's only nonlinearity is the input pair's tanh, so the transistors give more) |
| Offset from a 250 Hz tone at 300 mVrms | −3.5 mV dithered, 153.5 mV with the transfer fixed |
| Offset from a 1 kHz tone at 300 mVrms | 8.4 mV dithered, −37.1 mV with the transfer fixed |

The runs with the transfer fixed use a copy of the logic in build/ patched by model/no_dither.patch, so the product has no switch for it.

## Plots

The plots are drawn by tools/plot_datasheet.py from the benches' own records at tt (`make plots`), with crusa_core simulated from its extracted layout. Each title names the commit of the run.

![Test-mode step and its fit](plots/step.png)

![Frequency response](plots/response.png)

![Input-referred noise](plots/noise.png)

![Output spectrum](plots/thd_spectrum.png)

The spectrum covers the four whole cycles from which the THD figure is taken. The bins between the harmonics come from the output's settling in its first milliseconds after release, while the fast settle runs.

![Drawn core](crusa_core_layout.png)

## Known limits

- In a fast dip of vdda (to 0 V in 10 µs), ready stays high for up to 1.3 µs while vdda is already below 1.5 V (1.30 µs at ss_cold, 0.35 µs at tt), because the bias-good flag trails vdda by about 1.8 µs. hold rises and the sequence starts over as soon as the flag falls, so x still lands on vx when hold falls again. Treat ready as valid only while vdda is within its range.
- A fall of vdda slower than about 20 mV/µs reaches the flag only when the reference stops, near 0.7 V.
- The output offset before the step is taken about 3 ms after hold falls, when the differential loop has settled only part of the way to its DC value. The settled offset in the results table is the level that the step's record of the outputs settles to under the fitted corner's poles. On the model at tt this estimate read 5.52 mV against 5.18 mV from a 300 ms run without a step (the model with model/params_tt.txt on commit a049c94).
- The OTA's offset reaches the output multiplied by about (1 + C_m/C_C), about 5, because the restoring units return x to vx at every transfer.
- The noise figure is an estimate from .noise with the switches held static, because ngspice has no periodic noise analysis. It leaves out the sampled noise of the SAFR.
- The normal-mode corner is known from the model only, at every setting. A transistor run would need seconds of circuit time.
- The logic's power comes from OpenROAD's report with the kit's Liberty. In the one window run at transistor level, in the fast settle, the report read 49 % above ngspice. No transistor run was made after ready.
- Mismatch is run for the test-mode corner and the output offset only, at tt, over 16 samples.
- The model's THD is far below the transistors', because it models only the input pair's nonlinearity. Use the transistor figure.
- In normal mode a difference ΔI between the two sides' leakage out of x moves the settled output by ΔI/(f_fb·C_C), about 0.25 mV per femtoampere at 250 Hz and 1 mV at 62.5 Hz, because the SAFR is the output's only DC path to x. The kit's mismatch models gave the two sides under 1 aA of difference over 8 samples at ff_hot, where each side leaks about 58 fA, and they do not vary junction leakage.
