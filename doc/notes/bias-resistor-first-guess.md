# Bias: first resistor gave 0.72 uA

The rppd resistor of the beta multiplier was first sized from the strong-inversion law, in which the current goes as 1/R^2, for 1 uA. The core devices run in moderate inversion, where the current falls closer to R^-1.5, and the block gave 0.72 uA.

Fix: the resistor was shortened from 420 um to 336 um, found by sweeping its length at tt. The outputs are now 0.997 uA at tt, 0.79 uA at slow and 1.31 uA at fast.
