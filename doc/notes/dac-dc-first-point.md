# Whole-circuit DC bench: first point lost at the slow corner

At the slow corner with one of the ten mismatch draws, the first point of the code sweep failed dynamic gmin, true gmin and source stepping. ngspice went on from the unconverged values, and code 0 repeated at the end of the sweep differed from the first, so the bench withheld its figures and the run failed, as it should.

Fix: a `.nodeset` puts the outputs, the hold nodes and the ladder output at VREFL for the first point, which is where code 0 leaves them. The noise bench sets its starting guess at the code's level in the same way.
