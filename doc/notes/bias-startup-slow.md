# Bias: no start at the slow corner

The first start-up device had its source on the NMOS gate line of the beta multiplier, so it could lift that line only to about 0.36 V. At ss, 3.0 V and -20 C that is below the point where the core loop regenerates, and the core stayed off for the whole 1 ms with both the 10 us and the 200 us supply ramp.

Fix: the kick transistor's source goes to VSS and it pulls the PMOS gate line down, and an NMOS mirrored from the running core pulls the kick transistor's gate down once current flows. The block now reaches 5 % of its final current 2.9 us to 4.6 us after a 10 us ramp starts at every corner.
