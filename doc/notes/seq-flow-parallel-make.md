# Sequencer flow stopped under a parallel make

In the sign-off run on a clean clone of dce16e5 the seq_flow bench failed: the OpenROAD flow stopped with "No rule to make target .../2_1_floorplan.sdc, needed by .../2_floorplan.sdc", and the rows flow_setup, flow_hold and flow_violations had no value. The same RTL had gone through flow/run.sh by hand without a fault.

Cause: that commit made `make test` run the unit tests, the gm/ID check and the sign-off runs as three jobs of a sub-make (`make -j3 --output-sync=target`). The sign-off runs inherit MAKEFLAGS from it, with -j, the job server and the output sync, and flow/run.sh calls the flow's make, which joined that parallel make and ran its steps out of order.

Fix: flow/run.sh unsets MAKEFLAGS, MFLAGS and MAKELEVEL before it calls the flow's make, so that the flow runs as it does from a shell.

In the same run seq_bench gave no value. The model now stops with an error on an unknown code (review finding R31), and tb/nw_seq_tb.sv started rst_n at 0 by its declaration, which is no edge: the sequencer's registers stayed unknown until the first rising clock edge, and the model saw code xxxxxxxxx at 1 ns. Fix: rst_n starts unknown and falls at time 0, as in model/triangle_tb.sv, so that the fall clears the registers at once. seq_bench then gives 0 failures and 0 unknown outputs again, and the planted fault seq_order still gives 761,490 failures.
