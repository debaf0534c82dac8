# Wells of the two C_C clusters too close

The PMOS switches of C_C's top and lower plates sit straight under the lines of the p and n units, which are one column pitch (4.1 um) apart. Their separate wells came 0.6 um apart, under the 1.27 um of nwell.2a. Neighbouring groups on the same bulk net that are closer than 1.9 um now share one well.
