# dac_dc: mismatch sample 7 at slow stopped with a time step too small

With mismatch sample 7 at slow, dynamic gmin, true gmin and source stepping all failed to find dac_dc's operating point, and ngspice fell back to a transient operating point. That left the main driver unsettled (DAC_OUT at 0.20 V, not 0.40 V), and the code run, whose truncation control is off so that its step doubles, stopped 93 us in with a time step too small at the bias core's node vbn. The other 29 samples ran.

Fix: the bench's .nodeset also starts the bias core's rails near their running levels (vbn 0.75 V, vbp VDDA less 0.9 V). Dynamic gmin stepping then converges for that sample, and all 30 samples run (dac_dc at tt, slow and fast with mismatch, schematic blocks and the compact ladder netlist: DNL at most 0.162 LSB, INL at most 0.173 LSB).
