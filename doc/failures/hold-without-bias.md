# hold ended without the bias

hold ended 2 ms after the reset synchroniser released, whatever vdda did. With vdda enabled 2.25 ms after the digital reset, hold fell with vx still at 0 V, and 3.9 ms later ready was high with x's common mode 85 mV below vx at ff_hot. A dip of vdda during operation left hold low and ready high in the same way.

crusa_bias now gives a bias-good flag on vddd. Its sense node follows vdda through a copy of the PMOS tail once the multiplier runs, and is held at vssa by the start-up node while the multiplier is off, so the flag is low while vdda is out or the reference has not started. The reference keeps running down to about 1 V, so a fall detector pulls the sense node down once vdda falls faster than a 5 µs copy of its level follows. In crusa_ctrl the flag joins rst_n in front of the reset synchroniser. A low flag resets the logic at once, as rst_n does, and its return is synchronised by the same two flops, so hold ends 32 sample periods after the later of the two. The late_vdda and vdda_dip benches cover both cases.
