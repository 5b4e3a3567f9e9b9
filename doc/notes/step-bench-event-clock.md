# Full-scale step bench: co-simulation stopped at a clock edge

The first version of the step_full bench fed the sequencer the same event clock as the whole-circuit run, with the analog time step limited to 2 us. At tt and fast it stopped with 'time reversal in Icarus Shim VPI' at a clock edge in frame 2: an analog step that ended on the edge was rejected after the co-simulated sequencer had already taken the edge, and the sequencer cannot go back. At slow it stopped earlier with 'timestep too small' at the strobe buffer of A, as A's switch closed on the full-scale step. Bridge edges of 20 ns in place of 10 ns let the slow run through, but the time reversals stayed.

Fix: the clock is an analog pulse through a VDDD buffer, as in the start-up bench, so every clock edge is a time point that the analog solver has accepted before the sequencer sees it. The bridges keep their 10 ns edges. The bench then ran at tt, slow and fast without either error, in about 2.5 CPU-minutes at tt.
