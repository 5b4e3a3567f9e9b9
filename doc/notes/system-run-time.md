# Whole-circuit run: four times over its CPU budget

The plan gives the whole-circuit run 5 CPU-minutes a corner. The first version, with the clock as an analog pulse through a VDDD buffer, needed about 2,000 time points a frame, four fifths of them at clock edges that only the co-simulated sequencer sees, and would have taken about 30 minutes. XSPICE also lowers trtol to 1 for the whole circuit.

Fixes so far: the clock is an event source into the sequencer (every signal that enters an analog block still has real edges), trtol is kept at 7 with `set xtrtol=7`, and the time step is limited to 2 us. With a 5 us limit a step that ended on a clock event was sometimes rejected, and the Icarus shim reported a time reversal, because the co-simulated sequencer cannot go back in time. The run now takes about 17 CPU-minutes a corner, still over the budget; the three corners run in parallel in CI.

In the first sign-off run with the faster hold driver, the fast corner stopped with 'time reversal in Icarus Shim VPI' at a clock edge 5.02 ms into the run: a step that ended on the event clock's edge was rejected after the sequencer had taken the edge. The step_full bench had met the same error. The clock is now a pulse source with 1 us edges straight into the bridge, so the sequencer sees an edge only at a time point that the analog solver has accepted. It reaches no analog block. The run at fast then took 878 CPU-seconds against 761 s with the event clock, and gave the same tracking error (0.0317 LSB against 0.0316 LSB in the voided run).

In the sign-off run on a clean clone of 24f1935 the whole-circuit run took 19 to 20 minutes a corner and set CI's wall time (37 minutes). Ten-frame runs at tt, with every point of the run counted, showed where the time goes: each time point costs about 11 ms of device evaluation (KLU gave no gain), a code change takes about 520 points, each strobe edge 100 to 120, and the quiet time between is held to the 2 us step limit. The pulse clock's four breakpoints a period, each followed by a run of short steps, cost most of the rest: 24,242 points with the pulse and 2 us, 20,974 with a sine clock whose rising crossing of the bridge threshold is the edge, and 10,674 with the sine and reltol 1e-3 for the run (145 s against 277 s). The tracking error moved from 0.00369 to 0.00354 LSB and the offsets from 2.584 to 2.587 mV. A 5 us limit with reltol 1e-3 gave 8,850 points, but a 5 us limit had let the Icarus shim see a time reversal before, so the limit stays at 2 us.

Fix: the clock is a sine straight into the bridge, and the whole-circuit deck sets reltol 1e-3 (the kit's default options keep 1e-4 everywhere else). The full run at tt (make system) then took 285 CPU-seconds against 19 to 20 minutes, with a tracking error of 0.0108 LSB against 0.011 LSB and offsets of 2.584 and 2.564 mV.
