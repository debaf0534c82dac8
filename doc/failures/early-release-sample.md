# Early-release sample at hold's edge

Sampled where hold crosses 0.8 V, x equalled vx to the microvolt at every corner, because the hold switch still conducts at that point and the sample shows nothing of its charge. The benches now sample 2 us after the edge, which includes the switch's charge injection (0.6 mV to 0.8 mV).
