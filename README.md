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

RESULTS_RUN

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
RESULTS_TABLE

Every figure above comes from the schematic at transistor level, with estimated wire loads in place of the drawn core, which is not built yet. The noise figure is an estimate from .noise with the switches held static, so it leaves out sampled noise. What is not built or not met stands in signoff/pending with its reason.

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
BENCH_TABLE

The response, noise and loop benches hold the switches static. Each x then has no DC path, so those decks tie it to vx through a 1 TH inductor, which carries the SAFR's DC level and is open above 1 Hz (6 TΩ at 1 Hz against 29 GΩ for C_x). A 1 kΩ resistor in series with each inductor, a 1 PΩ load on every node and a nodeset on the outputs let the operating point converge. None of them acts between 100 Hz and 10 kHz. Because both x nodes sit at vx, the differential loop is open at DC in these decks, so an input offset from a mismatch sample would rail the outputs, and these benches are run at the nominal corners only.

Every bench that runs the amplifier prints the input window of the inverter pair (win_lo_mv and win_hi_mv, each tail's V_DS less 0.1 V) and both swing margins (swing_lo_mv and swing_hi_mv, each cascode's headroom less 0.1 V at the output's level). The transient benches also print x against vx at the start of their window and give no figure beyond 10 mV.

## Logic

rtl/crusa_ctrl.sv makes the sampling phases, the transfer pulse and the hold sequence from the 32 kHz clock, and circuit/crusa_ctrl.spice runs it in ngspice through d_cosim with Icarus, driving the kit's buffer cells at transistor level. `make all` compiles it to build/crusa_ctrl.vvp. The fast-settle sequence, the transfer dither, the logic's own bench and its flow are not built yet.
