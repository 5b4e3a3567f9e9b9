# Hold switch: leakage from PMOS GIDL

With a 4 um PMOS in the transmission gate, HOLD leaked 25 pA at ff, 3.6 V and 85 C with HOLD at 0.4 V, against the 2 pA budget. In hold the PMOS gate sits at VDDA, and gate-induced drain leakage from its HOLD-side diffusion charges the node by about 6 pA per um of width. It scales with width, not with junction area or length.

Fix: the NMOS alone passes 0.4 V to 1.4 V at VDDA = 3.0 V, so the PMOS is cut to 0.6 um and its dummy to 0.3 um. Leakage is now 3.8 pA at fast, still above the 2 pA budget, and 0.52 pA or less elsewhere. Droop over 1 ms stays at 0.19 mV (0.1 LSB) at fast, inside the droop row. A minimum-width PMOS or an NMOS in series on the HOLD side are the next steps if the droop row tightens.
