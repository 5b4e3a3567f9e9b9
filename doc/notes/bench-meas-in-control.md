# Benches: .meas results not seen by the control section

The first droop, start-up and current benches took their figures from `.meas` cards and used the results in the control section after `run`. ngspice did not make those results available there, and the runs stopped with 'RHS invalid'.

Fix: the measures are `meas` commands inside the control section, with their windows computed from `.csparam` values.
