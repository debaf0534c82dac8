# C_C's switched node picked up 11 fF

In the first layout C_C's switches sat in the feedback resistor's rows with the rest of its devices, and cc reached them through met2 buses about 10 um long between the sa, sb and mid buses, and through a met4 line about 35 um long. Extraction gave cc 11 fF to other nets, as much as the MIM unit itself, against the 0.5 fF of the schematic's estimate and the 15 % share that the corner accuracy allows.

The four switch pairs on cc and cl now sit in four short rows straight under the C_C unit, between the dummy ring and the edge buses. Each pair's cc or cl contact lies under its own line, the line lands on a bus as long as the via, and the cc and cl tracks sit next to the diffusion. cc now carries about 4.2 fF of wiring, of which 1.4 fF goes to cl and so moves with C_C. The rest is the line's crossing of the dummy ring, the substrate under the rows and the neighbouring sb and mid contacts. The ring unit under C_C now belongs to cl, so the line crosses its own lower plate, and cc's tracks lie next to the diffusion with mid beside them. cc then carries about 4.1 fF of wiring, of which 1.8 fF goes to cl, and the model bench reads 3.5 fF of C_C's effective value that does not move with the lower plate, junctions and the switches' overlaps included.
