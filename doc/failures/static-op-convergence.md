# Static benches lost their operating point

With crusa_bias and the new CM sense in place, the response, noise and loop benches failed in gmin and source stepping at tt and fell back on ngspice's transient op. That op ends long before x can follow vx through 1 TH, so x sat 230 mV above vx, the outputs sat near vssa and the gain read -21 dB. The same decks converged or failed depending on a nodeset moved by 10 mV.

Three changes fixed it. Each inductor tie got 1 kOhm in series, because the bare inductor made Newton fail even with every other node started at its solution. Every node got 1 POhm to ground (`.options rshunt=1e15`), because C_B and C_C float while their switches are open. The outputs and the CM feedback node are started near their operating levels with a nodeset. None of these moves x by more than a microvolt or acts between 100 Hz and 10 kHz. The response, noise and loop benches now converge at tt, ss_cold and ff_hot.
