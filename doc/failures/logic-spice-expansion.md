# Routed logic in ngspice

The logic's power from OpenROAD's report was to be checked once against a transistor-level run of the routed netlist: each of its 506 cells as the kit's cell SPICE, each net's SPEF capacitance lumped to ground, and the inputs driven as in the gate-level testbench.

No run got that far. ngspice's subcircuit and parameter expansion grows much faster than the number of cells:

| Cells | Subcircuit and parameter expansion (ngspice's rusage) |
|---|---|
| first 100 of the netlist | 4.2 s |
| first 200 | 43.6 s |
| all 506 | not finished within 500 s of CPU |

The counts come from decks that stop after the expansion, with KLU and only the cells that the netlist uses. A deck of all 506 cells with `uic` and supplies ramped from 0 V, which skips the operating point, did not print within 500 s either. A first deck with the operating point ran 400 s without reaching 0.1 ms of circuit time.

Cause: not confirmed. Each MOS device of a kit cell is a subcircuit around the kit's binned models, which ngspice expands one by one with its parameters, and the time per device rose with the size of the netlist in the runs above.

Fix: not found. The check stands open in signoff/pending (logic_power_check). Flattening the cells into plain MOS lines with the bins resolved beforehand, or running the netlist in parts that share their boundary nets, are the ways left to try. No deck of this check is kept, because none has printed its figure.
