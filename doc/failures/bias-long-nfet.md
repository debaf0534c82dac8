# vx reference longer than the model allows

The first vx reference was a single nfet_01v8 of w=1 l=64, sized for a low current density. ngspice stopped with "could not find a valid modelname" because the kit's nfet_01v8 bins end at l=20 um. The reference and its copy in the follower are now three w=1 l=20 devices in series with a common gate, which in weak inversion behave as one device of l=60.
