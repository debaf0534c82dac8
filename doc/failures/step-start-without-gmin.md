# Step deck started without gmin stepping left x off vx

The step deck's operating point fails gmin and source stepping, and ngspice's transient fallback then starts from where gmin stepping stopped. To save those attempts, a trial deck ran `optran 0 0 0 100n 10u 0`, which goes straight to the transient fallback from zero. With KLU and xtrtol=7 in both decks, it took 139 s of CPU at tt against 143 s, but x's common mode sat 33.7 mV above vx at the step (5.1 mV with gmin stepping first), so the deck wrote no record and the bench gave no figure. The 2 ms of hold do not bring every node back from that start.

The transient decks keep ngspice's own order (gmin stepping, source stepping, then the fallback). The trial shows that the state at the step depends on where the simulation starts, and no bench here starts the step deck from 0 V with the logic running. The early-release benches ramp the supplies from 0 V instead.
