# vcm from a PMOS V_SG alone

The first vcm was the V_SG of a PMOS diode to vssa, with a follower copying it. The middle of the OTA's output range follows x and the NMOS threshold more than the PMOS one, so this vcm moved about 1.6 times as far as the middle between corners. With the cascode biases in place it sat 22 mV above the middle at ss_cold and 38 mV below it at ff_hot, where the swing margin is smallest. The follower's pull-up is now referenced to an NMOS-side node above the vcn replica's tn and its pull-down to the PMOS V_SG. Each current grows exponentially with its own error, so vcm settles between the two references, and the response bench put it within 13 mV of the middle at tt, ss_cold and ff_hot before the final trim.
