# Whole-circuit run: four times over its CPU budget

The plan gives the whole-circuit run 5 CPU-minutes a corner. The first version, with the clock as an analog pulse through a VDDD buffer, needed about 2,000 time points a frame, four fifths of them at clock edges that only the co-simulated sequencer sees, and would have taken about 30 minutes. XSPICE also lowers trtol to 1 for the whole circuit.

Fixes so far: the clock is an event source into the sequencer (every signal that enters an analog block still has real edges), trtol is kept at 7 with `set xtrtol=7`, and the time step is limited to 2 us. With a 5 us limit a step that ended on a clock event was sometimes rejected, and the Icarus shim reported a time reversal, because the co-simulated sequencer cannot go back in time. The run now takes about 17 CPU-minutes a corner, still over the budget; the three corners run in parallel in CI.

In the first sign-off run with the faster hold driver, the fast corner stopped with 'time reversal in Icarus Shim VPI' at a clock edge 5.02 ms into the run: a step that ended on the event clock's edge was rejected after the sequencer had taken the edge. The step_full bench had met the same error. The clock is now a pulse source with 1 us edges straight into the bridge, so the sequencer sees an edge only at a time point that the analog solver has accepted. It reaches no analog block. The run at fast then took 878 CPU-seconds against 761 s with the event clock, and gave the same tracking error (0.0317 LSB against 0.0316 LSB in the voided run).
