# A vddd meter in the shared drive file

The power bench's p_drivers_nw needs the part's own vddd current apart from the deck's clock, reset and test buffers. A first cut put a 0 V source between vddd and the part's vddd pin in benches/include/drive.spice, which the step, thd, power and xeq decks share.

In the first whole CI run with it (a clean clone of commit b9681c7), the step deck's mismatch samples 6 and 7 at tt had each run for more than 27 CPU-minutes when the run was stopped, against about 150 s for every other sample. The same samples took about 150 s in the run on commit 0a29493, whose deck had no meter.

Cause: not confirmed. The meter adds a branch to the matrix that KLU orders and factors. A rerun of sample 6 by hand, outside signoff, stopped at its models' parameter check, so the two netlists could not be compared side by side.

Fix: the meter moved into benches/power.sp alone. The supplies, clock, reset and test buffers now sit in benches/include/drive_inputs.spice, which drive.spice and the power deck both include, so every other deck has the netlist of the run on 0a29493 again. In the run on commit a58404e all 16 samples finished, within 178 to 263 s of wall time each.
