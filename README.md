# Crusa

Crusa is an always-on acoustic front end in SKY130. A fully differential, capacitively coupled amplifier gives a microphone signal 20 dB of gain, and each side's DC feedback is a sample-and-average feedback resistor (SAFR), so the high-pass corner is set by a clock and a capacitor ratio. A test mode raises the corner sixteen times so that a tester can fit it from a 12 ms step capture.

```
 inp ──||── x_p ──┬── OTA with CT CMFB ──┬── outp ──► test buffer ──► tpp
       C_in       ├──||── C_F ───────────┤
                  └── SAFR ◄─────────────┘      (outn mirrors outp)
 bias: beta multiplier ──► tails, cascodes, vcm, vx
 logic: 32 kHz clock ──► s1, s1b, chg, xfer, hold, bufen, ready
```

## Results

The last whole run was `.ci/run` on a clean clone of commit dd396a1. It ended SIGNOFF OPEN with 0 of the 19 specification items passed and gave no figures. The reference and bias block is not built yet, so every transistor bench stops before it simulates, and every row stands in signoff/pending with its reason.

## Set-up

You need ngspice 45, Icarus Verilog, Python 3 and `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS from `signoff` is signed off.

Run the tests:

    make test

Run the sign-off:

    make signoff

## Benches

| Bench | Figures | Status |
|---|---|---|
| response | gain_db, bw_hz | written, waits for crusa_bias |
| noise | vn_uvrms, a .noise estimate with the switches static | written, waits for crusa_bias |
| step | fhp_hz through the corner fit | written, waits for crusa_bias and the fit |
| thd | thd_pct | written, waits for crusa_bias |
| power | p_analog_nw | written, waits for crusa_bias |

No run times on one thread have been measured on the transistor blocks yet.
