# Whole-circuit benches three times slower on the extracted hold driver

With newsweep taking Magic's netlists of the drawn hold channel and hold driver, the sign-off run's system bench at tt passed 26 CPU-minutes (5 to 7 on the schematics) and pedestal at slow 12 minutes (about 2.5). settle at tt, run by hand on copies of its deck: 45 s with Magic's driver, 11.5 s with the schematic driver, 16 s with only the capacitors to VSS kept, 17 s with the capacitors kept but the 48 nets that only capacitors touch put on VSS.

Cause: Magic gives each rppd body a net of its own that only capacitors touch (48 in the driver, one per unit, 13 in the channel), and signoff ties each to ground through 1e15 Ohm. Those nodes have no DC path, and the solver spent its time on them. Their capacitance to the substrate is already in the kit's rppd model (r3_cmc's area and perimeter terms).

Fix: make pex writes the netlists that newsweep takes (layout/body_caps.py): Magic's, with each body net on VSS, its capacitors to VSS dropped and its couplings to other nets kept as those nets' capacitors to VSS. settle at tt gives the same 73.69 us for the rising step as Magic's netlist. The script stops unless the floating nets are exactly as many as the rppd devices. hold.toml and hold_drv.toml still judge each block on Magic's netlist as it is.
