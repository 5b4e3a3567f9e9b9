# Whole-circuit run: time step too small at the first code change

With the sequencer's outputs bridged to the kit buffers with 2 ns edges, the run stopped with 'timestep too small' at node vrefh when A's code first jumped from 0 to 100 and a dozen ladder switches changed together. Tighter abstol and chgtol and a larger gmin did not help.

Fix: the bridges give 10 ns edges into the VDDD buffers, whose own outputs are still sub-nanosecond. The run passes that edge at every corner.
