# Co-simulation: the sequencer counted clock edges twice

The clock reached the co-simulated sequencer through an adc_bridge with in_low = 0.35 V and in_high = 0.7 V. Between those levels the bridge gives an unknown state, and Icarus counts both 0 to x and x to 1 as rising edges, so some clock edges were counted twice. The frame ran fast and in the start-up run both hold switches were closed at once.

Fix: every bridge into the sequencer has one threshold, half of VDDD.
