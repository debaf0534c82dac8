# Capture against the long record, attempt 2

Cause. The production fit tied the numerator's zero to the sum of the two poles, the form of the loop (ω_hp/s)·ω_p/(s + ω_p). The SAFR's loop also has a direct part k, so it is (ω_hp/s + k)·ω_p/(s + ω_p), and its step is answered by (s + ω_p)/(s² + s·ω_p·(1 + k) + ω_hp·ω_p). With k left out, the 12 ms window and the 60 ms record trade k against ω_hp differently. Swapping the ss_cold model parameters for the tt ones one at a time moved the 12 ms against 60 ms error only through g_m (2.14 % to 1.45 %), C_in (1.45 %), C_B (1.65 %) and the injected charges (1.78 % to 2.40 %). A fit with the zero free found three parts of k on the ss_cold model (60 ms record):

| Part | Share of k | How it was found |
|---|---|---|
| C_xb, 11.1 fF from C_B's plate to x against C_F of 764.5 fF | +1.43 % | C_xb set to 0 |
| The amplifier's settling, about 25 µs (C_out 2.39 pF, g_m 1.12 µS, β 0.085) against the 15.6 µs slot in which C_A samples the output | −2.29 % | g_m, i_sat and g_o raised 8 times |
| The transfers' sample and hold, one transfer in 250 µs against the pre-filter's 0.86 ms | −0.61 % | the rest |
| Total | −1.48 % | |

k was −0.51 % at tt and +0.41 % at ff_hot, where the amplifier is faster. The tied fit's error followed it: +2.14 %, +0.49 % and −0.66 %. No single part of the circuit can be changed to bring k to zero at every corner. The amplifier would need about three times its g_m to settle within a slot, which the power limit does not allow, and adding coupling from C_B to x would only move the error from ss_cold to ff_hot.

Change. tools/fit_corner.py fits the denominator as before, solves the numerator linearly with the offset, and reports f_hp = ω_hp/2π with ω_hp the product of the poles over the zero, f_p at the zero, and k as direct_pct. Whether a second pole is kept is still decided with the zero tied, so the normal-mode record, whose 4 ms transfers a free zero would follow, still reads first order. A record with |k| over 10 % fails.

Figures on the model, from the records of the last whole run (commit 714a626) refitted:

| Corner | 12 ms readings | 60 ms record | Error | Spread | k | Tied fit's error |
|---|---|---|---|---|---|---|
| tt | 14.852 to 14.896 Hz | 14.896 Hz | 0.30 % | 0.30 % | −0.51 % | 0.49 % |
| ss_cold | 14.267 to 14.318 Hz | 14.313 Hz | 0.32 % | 0.36 % | −1.48 % | 2.14 % |
| ff_hot | 15.476 to 15.512 Hz | 15.518 Hz | 0.27 % | 0.23 % | +0.41 % | 0.66 % |

The normal-mode corners did not move (0.97357, 0.94462 and 1.0046 Hz).

On the transistors at ss_cold, the step deck run to 65.75 ms fitted 14.299, 14.314, 14.320, 14.319 and 14.317 Hz over 12, 20, 30, 45 and 60 ms (0.13 % from 12 ms to 60 ms), where the tied fit gave 14.827 to 14.443 Hz (2.66 %). The zero sat at 182 to 183 Hz in every window, where the tied fit's second pole moved from 155 Hz to 163 Hz. At tt the same long run fitted 14.952, 14.960, 14.951 and 14.923 Hz over 12, 20, 30 and 60 ms (0.19 %), where the tied fit gave 15.177 to 15.000 Hz (1.18 %). Refitted, the step runs of the last whole run read 14.952 Hz at tt, 14.299 Hz at ss_cold and 15.537 Hz at ff_hot (15.177, 14.827 and 15.53 Hz tied), and 14.68 to 15.149 Hz over the 16 mismatch samples (14.978 to 15.403 Hz tied). Over those samples the zero stayed within 188.3 to 191.1 Hz, where the tied second pole spread from 169 Hz to 183 Hz. The model's 12 ms reading then lies within 0.67 %, 0.22 % and 0.39 % of the transistors' at tt, ss_cold and ff_hot (1.12 %, 0.66 % and 0.84 % tied). The tempco runs read 14.963 Hz at 0 °C and 14.905 Hz at 70 °C (ratio 1.004).

Runs, on commit e7c9b34 with this change: the model (`vvp -n build/crusa_model.vvp` with each corner's model_params.txt, the step at 5.2 ms, 60.1 ms recorded) refitted over 12, 20, 30, 45 and 60 ms; the same runs with single parameters changed; tools/fit_corner.py on the model_alone and step records of the last whole run; and `signoff sim` of the step deck with `.tran 10u 65.75m` through a scratch configuration in build/ at ss_cold (661 s of CPU) and at tt (697 s), and `signoff sim signoff/crusa.toml step --corner tt --samples 0 -j 1`, which read 14.952 Hz, f_p 189.14 Hz and direct_pct −0.834 (197 s of CPU). The model_alone bench itself was not rerun with this change.
