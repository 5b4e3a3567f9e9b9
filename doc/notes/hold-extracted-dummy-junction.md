# Hold channel: the extracted dummy's junction areas

In Magic's netlist of the drawn hold channel (signoff extract signoff/hold.toml nw_hold) the dummy NMOS XM3, both of whose diffusions are HOLD, has ad 0.34p and as 3.396p with ps 32.9 um, and the dummy PMOS XM4 has as 0 and ps 0. Magic takes a device whose two diffusions are one net as having one terminal on both sides of its gate (0.34 um^2 for XM3, where 0.68 um^2 are drawn); ext2spice then gives the other terminal the area and perimeter that Magic's node record holds for HOLD in its metal1 resistance class (3.396 um^2, 32.9 um), not those of a diffusion.

The NMOS junction on HOLD leaks downward and the PMOS's GIDL upward, so the inflated NMOS area cancels more of the GIDL: at fast, 85 C, level 0.4 V, hold_droop gives 0.037 LSB on the extracted netlist and 0.102 LSB on the schematic, whose junction areas are the drawn ones (signoff sim signoff/hold.toml hold_droop --corner fast, with and without --schematic). Both are within the 0.25 LSB of the row, and the schematic's figure is the one to quote for the droop.

Not fixed: the netlist is Magic's, which the sign-off characterises, and a dummy with both diffusions on HOLD is what the schematic asks for.
