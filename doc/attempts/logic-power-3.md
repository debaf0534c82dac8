# Logic power, attempt 3

Change: trees are built on the three gated clocks alone (-clk_nets), without latency balancing (-no_insertion_delay), so clk reaches its twelve flops and the three clock gates from its port. setting_mode moves from the boundary gate to the gate that clocks only on a change.

Figures: 49.2 nW at tt (29.2 nW sequential, 7.0 nW clock tree, 10.9 nW combinational, 2.1 nW leakage), within the 60 nW limit. Setup slack 19.44 ns, hold slack 0.113 ns, no violations. Hold repair added 6 buffers.

Runs: `bash tools/flow.sh` in the worktree, 3 min 38 s of user time.
