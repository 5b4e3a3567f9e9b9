# Model bench: driver noise runs stopped without an ac input

The first cut of model/drivers_noise.sp fed each driver from a plain DC source. Its first `noise` analysis stopped with "Too many iterations without convergence" and the three after it with "ac input not found", so no spectrum was written, although the operating point before them had converged.

Fix: each input source that a `noise` line names carries `ac 1`, as in bench/noise.sp. All four analyses then ran in about 4 s at tt.
