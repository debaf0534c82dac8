# Upper input window at slow transistors with fast passives

vx had been raised by about 50 mV to centre x's window at ss_cold, whose passives are high R and high C. With low R at the same process, temperature and supply (ss_cold_fastrc), the beta multiplier's current rises, so vx rose to 614.8 mV against 599.2 mV at ss_cold and both input pairs' V_GS grew. The total window there was 135 mV against 160 mV at ss_cold, and the upper window with x held on vx fell to 47.6 mV, under the 50 mV that both windows must keep.

The vx reference and its pull-down are now four 0.55/17.5 µm NMOS in series instead of five 0.55/20 µm, which lowers vx by 17 mV at ss_cold. The windows are then 67.8 mV and 94.7 mV at ss_cold and 72.0 mV and 65.5 mV at ss_cold_fastrc. Set vx against both passive corners at ss, not against ss_cold alone.
