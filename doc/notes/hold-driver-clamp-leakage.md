# Hold driver: the anti-windup clamp bent the offset at fast

With the output current limit and the clamp XAW in the hold driver, the model bench failed at the fast corner in the sign-off run of a clean clone (6a5cf72): "an offset departs from its polynomial by 0.038 LSB". The hold driver's offset, swept from 0.35 V to 1.45 V as a follower (the model's drivers_dc deck at ff, 3.6 V, 85 C), left its cubic fit by 74 uV at 0.35 V, against 0.2 uV with XAW removed.

Cause: XAW (hv PMOS, W 2 um, L 1 um, bulk on its source) is meant to be off in linear operation, but at 85 C and the bottom of the range its subthreshold current, tens of picoamperes, reached stage1 and moved the offset.

Fix: XAW at L 4 um. The same sweep leaves the cubic by 12.3 uV (0.006 LSB); W 0.5 um and L 2 um gave 9.7 uV. The step_full, startup and we_short figures in the datasheet are from the sign-off run with L 4 um.
