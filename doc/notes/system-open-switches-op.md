# Whole-circuit run: no operating point with both switches open

At time 0 the sequencer is in reset and both hold switches are open, so the hold nodes have no DC path and the operating point of the whole-circuit run failed.

Fix: the benches that start with the switches open give the hold capacitors a starting charge with `.ic` (0.4 V in the system run, 0 V in the start-up run, as at power-up).
