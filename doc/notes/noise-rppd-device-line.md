# Noise bench: the rppd device line disagrees with its own terms

ngspice prints for each rppd unit a device line (NAME.nr1) and the terms under it (body thermal, body 1/f, end resistances). At code 511 the device line of the hold driver's degeneration resistors read 278 uV while its terms added to under 1 uV and the whole output noise was 5.5 uV, so the device line cannot be a share of the total.

Fix: the noise bench's check adds the rppd terms, not the device lines, when it shows that the resistors make noise (1.6 uV of the 5.5 uV at tt). The total output noise is ngspice's own onoise_total, which agrees with the drivers' noise measured alone.
