# late_vdda ran for over 20 minutes at ff_hot

Once the restoring path and the re-centred vx were merged with the bias-good flag, the late_vdda run at ff_hot took over 20 minutes of CPU with the trapezoidal rule and a 1 us print step, against about 4 minutes before the merge. The time goes into the 2.2 ms with vddd up and vdda at 0 V, where the analog nodes float near 0 V and the trapezoidal rule takes very short steps. With Gear integration, a 5 us print step and `set xtrtol=7` the same run took about 2 minutes, and x against vx, hold's wait and ready's time with vdda low stayed within their limits. The late_vdda, late_vddd and vdda_dip decks now run with those settings.
