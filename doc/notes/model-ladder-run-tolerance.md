# Model: the ladder's run at the corner's tolerance

The first run of model/ladder_parts.sp in the nw_ladder instance used the corner's reltol of 1e-4. The MSB's switches drop about a millivolt, and at 1.4 V the node voltages were solved only to tens of microvolts, so the PMOS of bit 8 scattered by 1.5 % of its current about its fit and the fit stopped (model bench, tt).

Fix: the deck sets reltol=1e-9, vntol=1e-12 and abstol=1e-16 for its DC sweep, which takes 1.4 s; every switch then follows r / (1 + a v) within 0.04 % of its current.
