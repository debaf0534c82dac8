# Model shared charge with the totals after the edge

At a phase edge the model first solved its two charge equations for v_x and v_o, then shared charge switch by switch. The node totals K_x and K_o were taken from the phases, which had already changed, while the charges still held the plates of the switches before the edge. When s1 opened, v_o was solved without C_A in K_o but with C_A's charge in q_o, so sa kept a level well off the output. When xfer opened, v_x was solved the same way and the wrong charge left x. In the test-mode step at tt, C_B then held 5.3 % more than ideal charge sharing of the model's own output gave, and the test-mode corner read about 5 % above the transistors' at every corner.

The model now keeps its own record of which plates are on x and on the output. The charges are solved with it, it changes only after the openings and closings of an edge have been shared, and hold sets it with the rest of the state. With the same parameters the test-mode corner moved from 15.50 Hz to 14.68 Hz at tt, against 14.74 Hz on the transistors.
