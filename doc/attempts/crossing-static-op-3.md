# Static operating point at the supply crossings, attempt 3

Change: the static decks start Newton from the levels that the converged runs had found, not from the tt levels of the schematic. response, noise and core_gain set the outputs to 0.80 V, vx and both x nodes to 0.527 V and vcm to 0.80 V. loop sets the outputs and fbp and fbn to 0.76 V with the same references, because 0.80 V there still fell back to the transient operating point at tt with vdda 1.98 V and vddd 1.62 V.

Figures: at tt with vdda 1.98 V and vddd 1.62 V the operating point converged directly, with x on vx (518.3 mV against 518.3 mV) and vcm at 761 mV. response gave 19.91 dB and 7.48 kHz, noise 18.3 µVrms, and loop gave its three phase margins. response, noise and loop also converged at tt, ss_cold, ff_hot and the five other crossings, with x within 0.1 µV of vx, and core_gain converged at the three corners (19.875 to 19.937 dB).

Of eight pairs of output and vcm nodesets tried for loop at that crossing (outputs 0.76 to 0.85 V, vcm 0.76 or 0.80 V), three converged. The basin is narrow, so each static deck keeps its check of x against vx, which withholds the figure when Newton lands elsewhere.

Run: `signoff sim` of scratch copies of the decks through configurations that include signoff/crossings.toml, at the three corners and the six crossings, on the tree of commit 57b957b with the nodesets above.
