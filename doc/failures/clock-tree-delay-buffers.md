# Delay buffers on the ungated clock

With the slow registers gated, the tree builder still put 9 clkbuf_2 on clk as delay buffers, to balance its latency against the trees behind the clock gates, and each drew about 1.2 nW at tt on every edge. A zero -delay_buffer_derate did not remove them. The tree is now built on the gated clocks alone (-clk_nets) with -no_insertion_delay, and the skew this leaves is met by hold repair.
