# ready during a dip of vdda, attempt 2

Change: the first inverter on vddd was skewed to trip at a higher level of gs, with a PMOS of w=2 l=0.15 and an NMOS of w=0.42 l=4 over a diode of the same size.

Figures: on crusa_bias alone with the same 10 µs fall, the flag fell 1.3 µs after vdda crossed 1.5 V at tt, 3.2 µs after at ss_cold and 0.4 µs before at ff_hot. vddd then drew 79 nA at ff_hot with the flag high (0.7 nA at tt), from the wide PMOS at zero V_SG. Because the trip follows vddd, about 0.3 V below it, the flag would also stay low with vdda at 1.62 V and vddd at 1.98 V, which the operating conditions allow. The change was not kept.

Run: a scratch deck of crusa_bias alone (vddd up, vdda ramped in 10 µs, held, and dropped in 10 µs) through `signoff sim` at tt, ss_cold and ff_hot on the tree of commit d14569e.
