# Inner probes failed on the extracted core

Once crusa_core was simulated from its extraction, every bench that probed a node inside the OTA stopped. The extracted netlist is flat and names inner nets after the schematic's path with underscores (xota_tailp for xota.tailp). ngspice refused `.nodeset v(xamp.xcore.xota.cmfb)` with a syntax error, and the measures on `v(xdut.xcore.xota.tailp)` with "no such vector". signoff's own help says that inner nets may be probed as in the schematic, but it did not map these paths for the extracted cell.

The benches now probe the flat names (xcore.xota_tailp, xcore.xota_cmfb and the like), which exist only in the extracted core. Since every bench simulates the drawn core, they can't run on the schematic alone without a layout key, and `signoff sim --schematic` of those benches fails at the probe.
