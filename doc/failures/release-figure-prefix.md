# Release check read as lacking its unit's prefix

At the tt_vdda_low crossing (tt, 27 °C, vdda 1.62 V, vddd 1.98 V) the early_release_fast bench printed x_error_mv = 0.0696, and `signoff sim` gave the row no value and exited 1 with "it seems not to be printed in mV". signoff takes a figure far below a lone max as a possible unit slip, but x can truly land within 0.1 mV of vx at release.

Fix: both release benches in signoff/crusa.toml list x_error_mv under as_printed, as signoff's message offers, so the figure is judged as it is printed. The row's limit is unchanged.
