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
| Sequential | 100.6 nW | 29.2 nW |
| Clock tree | 108.6 nW | 7.0 nW |
| Combinational | 29.2 nW | 10.9 nW |
| Leakage | 1.9 nW | 2.1 nW |
| Total (flow.p_logic_nw) | 240.3 nW | 49.2 nW |

The ungated logic's tree was nine clkbuf_16 with two bufinv_16 dummy loads. The gated logic has eleven clkbuf_2 cells, all on gated clocks, and three dlclkp_1. The flow's timing of the gated logic at its slow and fast corners gave a setup slack of 19.44 ns, a hold slack of 0.113 ns and no violations. A net that holds its level over the window is counted with half a transition, because the VCD's first value reads as one, and this adds about 0.02 % to each net's activity.

## Transistor-level check

The figure has not been checked against a transistor-level run yet. A deck that runs the routed netlist as the kit's cell SPICE in ngspice, with each net's SPEF capacitance lumped to ground and the inputs driven as in the gate-level testbench, was tried and did not reach 0.1 ms within 400 s of CPU, while parts of up to 50 cells ran 1 µs in 2 s. Because a run to ready (65 ms) is out of reach, the check is to use a fixed 1 ms window in normal mode after hold (for example 2.5 ms to 3.5 ms) in both the gate-level and the ngspice run.

## Equivalence with the ungated RTL

benches/logic/equivalence.sh loads the base commit's RTL (b3cf213) beside the gated RTL in Icarus and drives both with the same random changes of test, corner, rst_n and bias_good (seed 20261223, 4 s of clock). Every output is compared after each clock edge and just before the next. The run made 520,799 comparisons over 25 rises of ready and 9,097 transfers, with no difference. The same run against a copy whose LFSR steps at every boundary gave 16,152 differences.
