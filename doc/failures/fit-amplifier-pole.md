# Amplifier bandwidth biases the second pole

A synthetic step with a 5 kHz amplifier pole in front of the 16 Hz and 150 Hz poles read f_hp 0.4 % high and f_p 2.6 % low, with the default 0.2 ms skip. The skip removes the amplifier's own transient, but the amplifier pole also scales the two remaining exponentials by different factors, and the model ties their ratio to f_hp and f_p. With a 3 kHz pole f_hp read 1.6 % high at a 0.2 ms skip and 0.4 % high at 0.5 ms, and f_p read 7 % and 3.5 % low. This is not corrected. The test of this case checks f_hp within 1 % and f_p within 5 %, and you should lengthen the skip if the amplifier's bandwidth falls toward 3 kHz.
