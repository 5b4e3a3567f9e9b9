# Hold layout: n-well tie and via arrays refused by DRC

The first drawing of the hold channel (layout/nw_hold.py, signoff run signoff/hold.toml --only drc,lvs) matched its schematic but failed six DRC rules. The n-well over the PMOS row enclosed its 1 um by 1.6 um tie by only 0.24 um, where a tie inside thick oxide needs 0.62 um (NW.e1). The via stacks from metal2 to Metal5 at the HOLD exit and at the ground link were filled with cuts 0.22 um apart, the single-cut spacing, but arrays of more than three rows and three columns need more (V1.b1 to V4.b1). Two via1 cuts tying a guard line to the ring stood 0.12 um apart (V1.b).

Fix: the tie is 1 um square, with 0.62 um of n-well round it and the ring 0.8 um beyond that; the stacks' cuts are 0.29 um apart, as in the ladder; the guard cuts 0.22 um. DRC then found nothing.
