# Model bench: a recovered singular matrix failed the slow corner

model/model_bench.py first failed any ngspice log with a line naming a singular matrix. At the slow corner model/drivers_dc.sp prints "Warning: singular matrix: check node n.xdrva.xr4e.nr1#i2" on its first operating-point attempt, then gets there by gmin stepping and sweeps all 221 points, so the bench stopped on a run that had succeeded.

Fix: a run fails on a line that begins with "error", or that names an aborted analysis, a doAnalyses failure or a timestep too small, and on a missing output file. The fit then checks that each sweep spans its full range, so a sweep that stops part-way still fails.
