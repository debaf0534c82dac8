# Static operating point at the supply crossings, attempt 2

Change: on top of attempt 1, the response deck set both 1 TH ties to 1 nH for its operating point and back to 1 TH before the AC analysis, so that the transient fallback could bring x to vx.

Figures: at tt with vdda 1.98 V and vddd 1.62 V the fallback still ran, and x then sat on vx (770.7 mV against 770.6 mV), but vx was 771 mV and vcm 934 mV, far off their levels (about 520 mV and 760 mV at tt), and the bench gave 18.71 dB and 3.9 kHz. At ss, 0 °C, vdda 1.98 V, vddd 1.62 V the figures were those of attempt 1. The change was not kept, because it turns a withheld figure into a wrong one.

Run: `signoff sim` of a scratch copy of benches/response.sp through a configuration that includes signoff/crossings.toml, at both crossings, on the tree of commit a654db6.
