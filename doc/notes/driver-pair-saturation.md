# Hold driver: input pair out of saturation at 0.4 V

At the fast corner with 0.4 V at the input, the mirror diode node sat above the pair's sources and the input pair left saturation: 269 mV of offset and 34 dB of loop gain.

Fix: the pair's bulks go to VDDA, not to their sources, so the body effect raises VSG most at the low end of the range, where it is needed.
