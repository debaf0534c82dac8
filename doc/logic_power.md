# Logic power

The phase logic (rtl/crusa_ctrl.sv) runs from vddd on the 32 kHz clock, and its budget at tt is 60 nW. Most of its registers change at most once a sample period, so their clocks are gated with the kit's clock-gate cell (sky130_fd_sc_hd__dlclkp_1), and only the registers that must see every edge take clk itself.

## Clock gating

| Clock | Enable | Registers | Edges in normal mode |
|---|---|---|---|
| clk | none | first stages of the test and corner synchronisers, phase, the four rising-edge and four falling-edge phase flops | every edge |
| sync_clk | reset not released, or a synchroniser's second stage or the setting about to change | reset synchroniser, second stages of the test and corner synchronisers, setting | only around a reset or a change of test or corner |
| sample_clk | sample-period boundary (phase high) | count | one rising edge a sample period |
| event_clk | boundary, and the next state differs from the state | settle, hold, test_mode, setting_mode, rate, slot, transfers, lfsr, carry, ready | about three a feedback period |

The next state of every gated register is worked out for the boundary alone, so the next-state logic toggles once a sample period rather than at every edge. A register whose enable is low would have taken its own value, so the outputs are the same as with the clock ungated. The first synchroniser stages stay on clk because an asynchronous input must not reach a clock gate's latch. The phases are still the XOR of a rising-edge flop and a falling-edge flop, and only one of the two changes at a clock edge, so they cannot glitch into the switches.

In simulation the gate is a latch that is open while clk is low and an AND, written in the same file. Icarus (the logic bench, the d_cosim build and the model) uses it as it stands, and the flow maps it onto the kit cell through the SYNTHESIS define. Trees are built on the three gated clocks alone, with clkbuf_2 cells, no dummy loads and no delay buffers for latency balancing (flow/config.mk). clk reaches its twelve flops and the three clock gates straight from its port. The skew that this leaves between clk and the gated clocks is met by hold repair.

## Power at tt

The flow bench runs the routed netlist (6_final.v) in Icarus with the kit's cell models, resets it, holds test and corner low, waits for ready and dumps the next 64 ms to a VCD. OpenROAD reads the VCD with the tt Liberty and the routed SPEF, and reports the power (flow/power.tcl). tools/logic_power.py fails the bench when any pin has no activity from the simulation, or when the report does not add up. Each part below is internal and switching power, and leakage is given apart.

| Part | Ungated logic | Gated logic |
|---|---|---|
| Sequential | 100.6 nW | 29.1 nW |
| Clock tree | 108.6 nW | 7.0 nW |
| Combinational | 29.2 nW | 10.7 nW |
| Leakage | 1.9 nW | 2.1 nW |
| Total (flow.p_logic_nw) | 240.3 nW | 49.0 nW |

The ungated logic's tree was nine clkbuf_16 with two bufinv_16 dummy loads. The gated logic has eleven clkbuf_2 cells, all on gated clocks, and three dlclkp_1. The flow's timing of the gated logic at its slow and fast corners gave a setup slack of 19.42 ns, a hold slack of 0.116 ns and no violations, in the run of `.ci/run` on a clean clone of commit a58404e, which also gave the gated column. The ungated column comes from a flow run on commit b3cf213. A net that holds its level over the window is counted with half a transition, because the VCD's first value reads as one, and this adds about 0.02 % to each net's activity.

## Transistor-level check

tools/logic_spice.py (`make logic-check`, after `make flow`) runs the routed netlist as the kit's cell SPICE in ngspice at tt (1.8 V, 27 °C), with each net's SPEF capacitance lumped to ground, 10 fF on each output as in the SDC, and the inputs driven as in the gate-level testbench. Every node starts at 0 V with the supplies ramping up in 2 µs, and vddd's current is averaged over a fixed window of 1 ms.

In the kit's models each MOS device is a subcircuit that holds its binned model cards, and ngspice expanded that subcircuit for every one of the netlist's devices, which took longer than 500 s of CPU before the simulation could start (doc/failures/logic-spice-expansion.md). The script therefore lets ngspice expand one device of each of the 14 sizes that the cells use, writes those model cards once a size with the size's own parameters, and puts each device on its size's cards. An inverter and a flip-flop gave the same output level and supply current both ways, to the six digits printed. The expansion of the whole netlist then takes 2.3 s.

A run to ready and 1 ms after it would take hours at about 0.1 s a time point, so the window is 2.5 ms to 3.5 ms after the start, in the fast settle after hold has fallen, where the transfers come every one or two sample periods. The gate-level testbench runs the same window when POWER_FROM_NS and POWER_WINDOW_NS are defined, and the flow's power script reads its VCD.

| Window 2.5 ms to 3.5 ms, tt | Power on vddd |
|---|---|
| OpenROAD's report, tt Liberty, gate-level activity | 120.4 nW |
| ngspice, the kit's cell SPICE | 80.9 nW |

The report reads 49 % above the transistors in this window. The cause was not isolated. The unit-delay gate-level simulation counts glitches that the routed cells need not make, and the Liberty tables' internal power is characterised apart from this netlist's loads, so either can differ. No transistor run was made after ready, where the logic_power row judges the report. These runs were made on commit d8fd8e8, with the routed netlist of `make flow` on commit 6b56f6f, whose logic is the same. The ngspice run took about 1,100 s of CPU and 10,752 time points.

## Equivalence with the ungated RTL

benches/logic/equivalence.sh loads the base commit's RTL (b3cf213) beside the gated RTL in Icarus and drives both with the same random changes of test, corner, rst_n and bias_good (seed 20261223, 4 s of clock). Every output is compared after each clock edge and just before the next. The run made 520,799 comparisons over 25 rises of ready and 9,097 transfers, with no difference. The same run against a copy whose LFSR steps at every boundary gave 16,152 differences.
