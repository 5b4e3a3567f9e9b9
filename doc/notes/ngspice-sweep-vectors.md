# DC sweeps: results lost between operating points

In the first code-stepping loop of the ladder bench, result vectors created with a plot prefix (`let const.x = vector(n)`) while an operating-point plot was current were not created, and ngspice said nothing. A failed `op` also left no sign except that no new plot appeared.

Fix: the result vectors are created after `setplot const`, and a failed `op` is caught by comparing the current plot's name with const (`strcmp`), so a missing point withholds the figures and the row fails.
