# Noise bench: a false operating point with channel B open

With channel B's switch open, its hold node had no DC path. The operating point failed in gmin and source stepping and ngspice fell back to a transient operating point, which left hold driver A's output 56 mV away from its input. The noise figure was taken about that point.

Fix: both channels track in the noise bench, as in track mode on the chip, and the operating point converges directly. A figure from a bench whose operating point needed the transient fallback is not to be trusted; signoff notes the fallback in its report.
