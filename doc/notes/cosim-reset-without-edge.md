# Co-simulation: no reset with a 10 us supply ramp

In the RTL the asynchronous reset acts on an edge of rst_n or of the clock. rst_n starts low at time 0, which is no edge, and with a 10 us ramp it was released at 9 us, before the first clock edge at 15 us. The registers stayed unknown, the bridges turned them into zeros, and neither channel was ever sampled.

Fix: rst_n is held low until VDDD has reached 1.08 V and for at least two clock periods, so a clock edge always finds it low. The datasheet states the requirement.
