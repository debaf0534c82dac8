# Coarse records moved the corner fit at the faster settings

To keep the model_alone bench cheap, the first runs at the 500 Hz and 1 kHz corner settings recorded the output every 0.25 ms with one integration step a slot. The corner fit then kept a second pole that was not the loop's and read 3.541 Hz at 1 kHz and 1.931 Hz at 500 Hz on the tt parameters, against 3.855 Hz and 1.952 Hz from a record every 31 µs with four steps a slot. The second pole near 200 Hz decays within about a millisecond, so a few samples of it are too few for the fit's test of whether it is significant. At the 62.5 Hz setting a record every 1 ms failed the fit in the same way, and a record every 0.5 ms as well.

The records at 500 Hz and 1 kHz are now taken every 31 µs (every second step at one step a slot), and the one at 62.5 Hz every 125 µs. One step a slot moved no fit by more than 0.02 % against four. Note that the fit at 500 Hz keeps its first-order limit by a narrow margin (its second pole lowered the residual by 16.4 times its variance against the threshold of 25), so a change of record spacing or length there should be checked against a fine run.
