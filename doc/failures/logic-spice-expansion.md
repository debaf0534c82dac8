# Routed logic in ngspice

The logic's power from OpenROAD's report was to be checked once against a transistor-level run of the routed netlist: each of its 506 cells as the kit's cell SPICE, each net's SPEF capacitance lumped to ground, and the inputs driven as in the gate-level testbench.

No run got that far. ngspice's subcircuit and parameter expansion grows much faster than the number of cells:

| Cells | Subcircuit and parameter expansion (ngspice's rusage) |
|---|---|
| first 100 of the netlist | 4.2 s |
| first 200 | 43.6 s |
| all 506 | not finished within 500 s of CPU |

The counts come from decks that stop after the expansion, with KLU and only the cells that the netlist uses. A deck of all 506 cells with `uic` and supplies ramped from 0 V, which skips the operating point, did not print within 500 s either. A first deck with the operating point ran 400 s without reaching 0.1 ms of circuit time.

Cause: in the kit's ngspice models each MOS device type is a subcircuit that holds its own binned model cards, with parameters worked out from the device's size (sky130_fd_pr__nfet_01v8 is 5,330 lines with 48 model cards in models_fet.spice). ngspice expands that subcircuit once for every device, so the netlist's several thousand devices become tens of millions of lines before the simulation starts. This was read from the model file and is consistent with the times above. It was not profiled.

Fix: tools/logic_spice.py lets ngspice expand one device of each of the 14 sizes that the cells use, writes their model cards once a size with the size's parameters put in, and puts every device of the netlist on its size's cards. The whole netlist then expands in 2.3 s, and the check runs (doc/logic_power.md).
