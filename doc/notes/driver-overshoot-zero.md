# Hold driver: settling lost to overshoot

At 62 to 67 degrees of phase margin a 16-LSB step overshot by about 5 %, past the 0.5 LSB band, and settled in up to 190 us against 170 us budgeted.

Fix: a 410 kOhm rppd resistor in series with Cc puts a zero near 17 kHz. Cc still returns from the output beyond the isolation resistor. The main driver has the same kind of resistor (190 kOhm, zero near 160 kHz). Settling is now 63 us to 123 us at every corner.
