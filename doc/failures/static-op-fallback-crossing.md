# Static operating point fell back to a transient one at a supply crossing

On the extracted core, the response bench at ss, 0 °C, vdda 1.98 V and vddd 1.62 V failed gmin and source stepping, and ngspice's transient fallback gave its operating point. The fallback treats the 1 TH ties as inductors, so x sat at 832 mV against vx at 422 mV, the bias was off its own levels, and the bench printed 15.8 dB of gain and 1.7 kHz of bandwidth. Nothing in the deck checked x against vx, so the wrong state was reported as a result.

The static benches (response, noise, loop) now start Newton with vx, vcm and both x nodes near their typical levels as well as the outputs and cmfb, which converged directly at that crossing (19.87 dB, 6.4 kHz). Each of them also withholds its figures when x lies more than 20 mV from vx at the operating point. With the new nodesets taken out again, the response bench at that crossing printed that error and no figure.

That fix was not complete. With the same nodesets, the crossing at tt with vdda 1.98 V and vddd 1.62 V, which had converged before, fell back to the transient operating point, and response and loop there now give no figure. Making the 1 TH ties 1 nH during the operating point let the fallback bring x to vx there, but it left vx at 771 mV and vcm at 934 mV, far off their levels, so that route was not kept. The decks now start Newton from the levels that converged runs had found (outputs at 0.80 V, or 0.76 V in the loop deck, vx and x at 0.527 V and vcm at 0.80 V), which converged directly at all three corners and all six crossings.
