* nw_ladder written for the tests of ladder_compact.py: pieces of nets, a unit's
* body that the schematic does not name, and a capacitor inside one net
.subckt nw_ladder VREFH VREFL VSS VDDA BB8 BB7 BB6 BB5 BB4 BB3 BB2 BB1 BB0 VDAC
Rw0 VDAC VDAC__label0xn4 0.04
Rfloat0 net_30_n135 0 1e15
.ends

