# Hold driver layout: well ties in thick oxide and a MIM over the kit's largest

The first drawing of layout/nw_hold_drv.py matched the schematic, but the kit's KLayout DRC deck (signoff run signoff/hold_drv.toml --only drc) found two rules broken:

- NW.e1, 24 places: the n-well of each PMOS group enclosed its ntap strips by 0.5 um; inside ThickGateOx the kit asks 0.62 um.
- MIM.g: Cc drawn as one cap_cmim of 93 um by 93 um (8649 um2), where the kit allows 5625 um2 a device.

Fix: the group wells now reach 1.0 um beyond the ties, ThickGateOx 1.5 um, and wells of different nets stand 4.5 um apart. Cc is two cap_cmim of 65.76 um square side by side, bottom plates joined on metal5 and top plates on TopMetal1, 13 pF as before; the schematic has the same two halves (XCCA, XCCB). The next run gave DRC 0 and LVS matched.
