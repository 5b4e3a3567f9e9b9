# Crossed corners: no operating point with the logic-supply detector in the circuit

`make crossings` after the logic-supply detector went in (corners/crossings.toml, schematic netlists with the compact ladder) gave benches whose operating point ngspice found only by its transient fallback, which signoff notes: droop, noise, dac_dc and we_short at several crossings, and settle at ss, 3.0 V, 85 C. Their figures start from an unsettled state and are not valid: droop read 33.97 LSB at ss, 3.0 V, 85 C (and 3.8 to 5.9 LSB at three more crossings), settle and noise stopped on their own soundness checks (WE_A moved 267 LSB for a 16-LSB step; 181 mV when B's switch opened), and two start-up runs (ff, 3.6 V, -20 C and ss, 3.0 V, -20 C, bcs) and two dac_dc samples at ff, 3.0 V, 85 C stopped with a time step too small. The same benches before the detector (b116436, settle at ss, 3.0 V, 85 C) converged directly and met their rows.

Cause, from operating-point runs of the settle deck at ss, 3.0 V, 85 C (ngspice `op` on a copy of the run's deck): dynamic gmin, true gmin and source stepping all fail, and the transient fallback leaves the main driver's filtered bias line 0.18 V above its reference (a 1 MOhm, 5 pF filter not yet settled), DAC_OUT at 0.447 V against VDAC 0.900 V and HOLD_A at 0.211 V. With the detector's four outputs replaced by ideal sources at their enabled levels, dynamic gmin stepping converges and DAC_OUT and HOLD_A both sit at 0.900 V. With the detector in the circuit but its outputs unloaded, it also converges; with it driving the nine code shifters it does not. Reverting the hold driver, the hold channel or the main driver to their earlier netlists, removing the detector's hysteresis, its no-bias load or its delay capacitor, a .nodeset on the detector's nodes, rshunt, and more iterations (itl1 up to 1000) did not help. The parked and enabled states of the nine latches, which the homotopy passes through together, are the likely cause; not yet confirmed.

Not fixed. The sign-off corners (tt, slow, fast) converge directly and every row there is met. The crossed-corner misses stand in signoff/pending, and doc/runs/crossings.md records the run as it came out.
