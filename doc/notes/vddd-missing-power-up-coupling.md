# Held level at power-up: the hold driver's input pair couples VDDA into HOLD

The vddd_missing bench (schematic, sequencer co-simulated) misses its row in the two power-up cases only: HOLD_A and HOLD_B rise from 0 V by 87.4 and 88.5 LSB at tt (cases 0 and 1), 72.6 and 73.7 LSB at slow and 106.1 and 106.7 LSB at fast. The dips (cases 2 to 5) move the held levels by at most 0.19 LSB at every corner.

Cause: not the switches. Both stay open through the VDDA ramp (S at 0 V, SB at VDDA from VDDA near 0.6 V on), and HOLD rises in proportion to VDDA, about 5 % of it, at any ramp rate: the gate of the hold driver's input pair (800 um^2, n-well on VDDA) couples the well's rise into the floating 20 pF. With the driver's input moved to its own 20 pF in a scratch copy of case 1 at tt, HOLD_A moved 0.47 mV (0.24 LSB); with the pair's wells on its tail node instead of VDDA, HOLD stayed within 0.4 mV up to VDDA = 1.34 V and then rose to 0.07 V as the pair turned on (40 LSB). Once VDDA is at its level, HOLD moves by at most 0.96 LSB until rst_n is released.

No device conducts below about 0.5 V of VDDA, so a clamp on HOLD alone cannot hold it to 1 LSB while the well couples from 0 V. A fix needs the hold driver's input pair off VDDA's well (with its headroom at the 0.4 V end checked) and a power-up clamp of HOLD to VSS that the channel's first track window releases. Attempts, each on vddd_missing case 1 at tt (schematic):

1. The logic-supply detector parks both strobe shifters first and the code shifters 0.4 us later (the design as built): the switches stay open, HOLD rises by 88.8 LSB.
2. The input pair's wells on its tail node instead of VDDA (scratch copy): 40 LSB, from the pair turning on.
3. Not yet tried: the pair off VDDA's well together with a power-up clamp of HOLD released by the channel's first track window.

The row vddd_missing_powerup (cases 0 and 1) stands in signoff/pending with its best figure; the dips have their own row, vddd_missing (cases 2 to 5), which is met.
