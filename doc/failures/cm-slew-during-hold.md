# Output common mode still slewing when hold fell at ss_cold

With C_B grown to 128 units, the step bench at ss_cold found x 21 mV above vx at the step and gave no figure. During hold the two outputs are shorted and carry C_A, C_B and C_C besides their 1 pF loads, about 2.5 pF a side. While the bias started, the CM loop drove the outputs up to 1.48 V. With the injection off, the only pull-down was the one NMOS tail unit by which the NMOS tail exceeded the PMOS tail, about 4 nA a side, so the outputs came down at 0.76 V/ms, overshot, and were 280 mV below vcm when hold fell 2.09 ms after release. Their return to vcm then lifted both x nodes through C_F, and nothing but the SAFR moves x's common mode.

The NMOS tail now has eight units against the PMOS tail's six, so the injection carries about two units at balance and the pull-down doubles. At ss_cold the output common mode settles by 1.6 ms and x was 1.3 mV from vx at the step. Power at tt rose from 192 nW to 208.5 nW, and the CM phase margin rose to 89 degrees at every corner because the injection device runs at twice the current.
