# THD tone started before hold fell

The thd bench started its 1 kHz tone at 2.0625 ms, but hold falls at 2.09375 ms, which is 64 clock periods after rst_n rises plus the wait for the next sample-period boundary. The bench's own check found that hold fell 31 us after the tone started, and it reported no figure. That run used ideal stand-ins for the OTA, bias and buffer. The tone's start and the Fourier window were moved to the real release time. The check stays, so a change in the logic's timing shows up again.
