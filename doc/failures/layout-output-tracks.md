# Output tracks under the array loaded the outputs

The first layout spread C_F's 49 units a side evenly over the whole array, so every row of the array carried an fbp and an fbn bottom-plate track over its full width, 0.14 um from the input tracks. Extraction put about 1.3 pF on each output (860 fF from fbp to fbn alone), against 20 fF in the schematic's estimate, and the core gain fell to 19.72 dB at tt because the loop gain at 1 kHz fell with the load.

C_F now fills four rows, symmetric about the array centre (three full and one in part), so only those rows and the top rows with the CM Miller units carry output tracks, each track ends at the last unit on it, and the fbp and fbn tracks sit at the two edges of a row. The channel keeps a free slot on each side of the fbp, fbn, xp and xn risers, and the groups on the output nets sit next to the channel. With 58 units a side the outputs carry about 360 fF each and the core gain is 19.91 dB at tt.
