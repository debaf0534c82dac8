# Logic power, attempt 2

Change: the next state of every gated register is worked out for the sample-period boundary alone, so that the next-state logic toggles once a sample period, and the phase flops take their levels from it only at a boundary. The tree builder was given a larger sink cluster and a zero delay-buffer derate.

Figures: 75.8 nW at tt (30.4 nW sequential, 33.2 nW clock tree, 10.1 nW combinational, 2.2 nW leakage). The combinational power fell by 29 nW. The tree still held 27 clkbuf_2, 9 of them delay buffers, because the derate does not stop the latency balancing.

Runs: `bash tools/flow.sh` in the worktree, 4 min 56 s of user time.
