# Corner fit with the zero tied to the poles

The production fit's form had its numerator's zero on the sum of its poles, which holds only for a loop with no direct part. C_xb couples C_B into x, and the amplifier has not settled when C_A samples the output, so the loop has a direct part of −1.5 % to +0.4 % of the pre-filter's path over the corners. The 12 ms capture then read 2.14 % above a 60 ms record at ss_cold on the model (2.66 % on the transistors). The fit now solves the zero linearly and reports the direct part as direct_pct, and the capture reads within 0.32 % of the record at every corner.
