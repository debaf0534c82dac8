# x's steady state, attempt 2

Change: four restoring units a side, and row 0's xfer and chg tracks extended past the n side's lines from the restoring units, so both middle nodes cross the same phase tracks.

Figures: at tt the push was 1.41 fC into xp and 1.43 fC into xn, and the pull 77 fF and 75 fF, so x would settle 18 mV and 19 mV above vx, outside the aim of 15 mV. Each side's mid now saw 0.37 to 0.42 fF from xfer, and that coupling alone added about 0.6 fC to the push.

Run: the same transfer deck at tt, on a working copy of the layout, not committed, based on 750e8c8.
