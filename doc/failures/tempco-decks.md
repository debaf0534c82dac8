# Tempco decks ran without the kit's simulator settings

The first tempco runs stopped at once with "Vsat at current temperature is not positive" for a PMOS of the test buffer, at 27 C as well as at 0 C. The decks that tools/tempco.py writes were run by plain ngspice, which reads no `ngbehavior=hsa` and no `ng_nomodcheck`, and the kit's models need both. The script now writes a .spiceinit with those settings and one thread into each run folder, and both runs complete.

The rewritten thd bench also failed at first with "ambiguous output redirect", because a `>` inside a `let` is read as redirection, as the start-up bench had found. Its comparisons in `let` lines now use `gt`.
