# Logic power, attempt 1

Change: the clocks of the registers under the sample-period state are gated with sky130_fd_sc_hd__dlclkp_1 (a gate for the synchronisers' second stages and the setting, one for count and setting_mode at each boundary, and one for the rest, enabled only when their next state differs from their state). The tree is built with clkbuf_2 cells and no dummy loads.

Figures: 107.4 nW at tt (32.7 nW sequential, 33.4 nW clock tree, 39.1 nW combinational, 2.2 nW leakage), against 240.3 nW for the ungated logic. The tree held 25 clkbuf_2, of which 7 were delay buffers that balance clk's latency against the gated trees, and the next-state logic toggled at every edge because it still selected on phase.

Runs: `bash tools/flow.sh` (the flow bench) in the worktree, 4 min 17 s of user time.
