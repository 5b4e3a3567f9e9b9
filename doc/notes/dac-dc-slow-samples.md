# Whole-circuit DC bench: slow-corner samples over their CPU budget

In the sign-off run, five of the ten mismatch samples at the slow corner took 2 to 12 minutes, against the plan's one CPU-minute a sample; at tt and fast a sample takes 20 s to 76 s. In those samples Newton does not converge from the previous point of the code sweep, even when the code does not change: with `itl2=1000` it ran to the limit at every point. Each point then needs dynamic gmin stepping, 273 times in slow sample 5. The figures are not affected: the repeat of code 0 at the end agrees to under 1 uV.

Tried without effect on the iteration count: tighter or looser abstol, vntol and reltol, pivrel, larger gmin, a 1 TOhm shunt on every node, the starting guess, the wire loads and the kit buffer on one sample strobe. `itl2=300` cut the time of the worst sample by about 30 % and was not taken into the bench, because the sign-off run had already been made. Not fixed yet: which node keeps Newton from converging in these draws has not been found, and this is the largest share of the sign-off run's CPU time (about 72 of 149 CPU-minutes).
