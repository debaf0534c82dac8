# CM feedback had a second stable state at ff_hot

At ff_hot the loop bench's operating point put both outputs 0.07 V above vssa. There the CM sense's well-driven PMOS have their wells (fbp and fbn) 0.34 V below their sources, so the tail current flows into the wells, the vcm-side pair takes the rest, cmfb rises to 1.38 V and the injection into the NMOS tail turns off. The NMOS tail then pulls the outputs down, which holds the state. The early-release runs, which start every node at 0 V, did not reach it.

Two series PMOS from cmfb to vssa, with their gates on fbp and fbn, now pull cmfb down whenever both outputs sit far below it, which turns the injection back on. With one output at a swing peak the other output keeps the stack off, so the clamp does not act on the signal. After the change the loop bench found the right operating point at every corner, with the output common mode 1.5 mV from vcm at ff_hot.
