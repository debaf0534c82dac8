# Static operating point at the supply crossings, attempt 1

Change: the response, noise and loop decks set nodesets on vx (0.52 V), vcm (0.76 V) and both x nodes (0.52 V) besides the outputs and cmfb, and give no figure when x lies more than 20 mV from vx.

Figures: at ss, 0 °C, vdda 1.98 V, vddd 1.62 V the response bench converged directly, with 19.87 dB and 6.36 kHz (before, 15.75 dB and 1.68 kHz from the transient fallback). At tt with vdda 1.98 V and vddd 1.62 V, which had converged before, the operating point fell back to the transient one with x at 849 mV against vx at 527 mV, and response and loop gave no figure. tt, ss_cold and ff_hot converged with the same figures as before.

Run: `make crossings` on commit a654db6, and `signoff sim signoff/crusa.toml BENCH --corner C --samples 0` for response, noise and loop at the three corners on the same tree.
