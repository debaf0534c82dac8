# Transfer charge read at ngspice's default tolerances

The model bench reads C_C's effective value from the charge that one transfer brings to an x held at vx, with the outputs held at vcm plus and minus 50 mV. With ngspice's default tolerances that charge came out at 14.5 fF per volt at ss_cold, less than the MIM unit and its wiring to the lower plate alone (14.2 fF), and the model's test-mode corner read 16 % below the transistors'. The default chgtol is 10 fC and abstol 1 pA, while a transfer carries about 1 fC, so the time step was never cut for the transfer's own current. Trapezoidal integration also rang in the fixed sources' currents.

The transfer decks now run with Gear integration, reltol 1e-5, abstol 1 fA, chgtol 1e-18 C and a 10 ns largest step. The same deck then gave 18.5 fF at ss_cold and 16.2 fF at tt, and the charge moved by less than 0.2 % with reltol 1e-4, with a 2 ns largest step or with chgtol 1e-19 C. At tt the slope is the same at 20 mV, 50 mV and 100 mV from vcm to within 0.5 %. Each deck now takes about 25 s.
