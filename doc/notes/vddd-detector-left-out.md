# Logic-supply detector left out

A logic-supply detector in the VDDA domain (nw_vddd_good: an hv NMOS sensing VDDD against a quarter of the bias, with hysteresis and an always-on weak load) parked every level shifter while VDDD was below about 0.9 V, the strobe shifters 0.4 us before the code shifters, for review findings R21 and R36. Its own benches met their rows at tt, slow and fast: it parked at 0.921, 0.963 and 0.887 V and released at 0.960, 0.996 and 0.933 V (vddd_good), and VDDD dips to 0 V and 0.7 V in 10 us and 1 ms moved the held levels by at most 0.19 LSB (vddd_missing, sequencer co-simulated). At power-up the held levels still rose from 0 V by about 5 % of VDDA (72.6 to 106.9 LSB), coupled through the hold driver's 800 um^2 input pair with both switches open.

Failure: with the detector in the analog top, ngspice found no operating point for benches that start from one. The sign-off run of a clean clone (6a5cf72) gave no value for noise (7 of 9 runs: B's switch moved WE_A by 127 mV at the operating point), settle (6 of 6), droop (1 of 6) and we_short (4 of 12) at the sign-off corners, and make crossings failed the same way. Operating-point runs of the settle deck at ss, 3.0 V, 85 C showed why it is the detector: dynamic gmin, true gmin and source stepping all failed, and ngspice's transient fallback left the main driver's filtered bias line 0.18 V off and DAC_OUT at 0.447 V against VDAC at 0.900 V; with the detector's four outputs replaced by ideal sources at their enabled levels, dynamic gmin stepping converged with DAC_OUT and HOLD_A at 0.900 V, and with the detector present but its outputs unloaded it also converged. A .nodeset on the detector's nodes, rshunt, more iterations and a longer transient fallback did not help; an .ic on the four outputs did, for the benches that start with a transient (settle at ss, 3.0 V, 85 C: 93.3 us), but not for noise, whose operating point comes from `op`.

Fix: none in this release. The detector stays on branch wip-shift; R21 and R36 stay open in signoff/pending. Its next version needs an operating point that converges by itself, for example shifters whose parked state needs the enable at VDDA rather than at VSS, so that the all-zero start of Newton's iteration is the enabled state.
