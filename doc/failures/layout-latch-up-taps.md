# Long diffusions broke the latch-up distance

The first drawn core had a tap only at each end of a diffusion. Magic's full rules then reported LU.2 and LU.3 (every N-diffusion within 15 um of a P-tap, every P-diffusion within 15 um of an N-tap) on the long groups: the NMOS tail and the CM-sense mirrors, the PMOS tail, the input pair and the long CM-sense PMOS. KLayout's deck does not check this rule, so only Magic found it.

Every group whose diffusion is longer than 24 um now carries a tap bar 0.4 um below its diffusion along its whole length. The bar is contacted between the S/D strips at each gate and joins the group's bulk bus. Its implant spans the whole group, because a tap implant that met the diffusion implant only at a corner failed nsdm.1/nsdm.2 and psdm.1/psdm.2 for width and spacing.
