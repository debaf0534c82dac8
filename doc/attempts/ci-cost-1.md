# CI cost, attempt 1

Change: the step deck got `.options klu` and a print step of 5 µs or 10 µs in place of 1 µs, because ngspice's largest time step follows the print step. Nothing else changed.

Figures, at tt on the extracted core: the default solver with `.tran 1u` took about 270 s of user time and fitted 15.565 Hz (66,761 time points written). KLU with `.tran 5u` took 218 s of ngspice's own analysis time, 55,552 points written, and KLU with `.tran 10u` 222 s, 54,916 points. Both fitted 15.565 Hz, with every printed window, swing and x figure within 0.01 mV of the default run. The switching edges set most of the time points: about two thirds of them fall within 100 ns after a clock edge, so the print step matters little.

Runs: `signoff sim signoff/crusa.toml step --corner tt -j 1`, and trial copies of the deck through a scratch configuration in build/, on commit 750e8c8, with other simulations sharing the machine.
