* nw_ladder written for the tests of ladder_compact.py: pieces of nets, a unit's
* body that the schematic does not name, and a capacitor inside one net
.subckt nw_ladder VREFH VREFL VSS VDDA BB8 BB7 BB6 BB5 BB4 BB3 BB2 BB1 BB0 VDAC
Rw0 VDAC VDAC__label0xn4 0.04
Cw0 VREFH__label13xt7 VSS__label11xt5 3e-15
Cw1 VREFH VSS 2e-15
Cw2 BB0__label2xn0 BB2__label3xn0 1e-16
Cw3 net_30_n135 VSS 1e-13
Cw4 tap3__a_6000_n27086t0 tap3 5e-16
Rfloat0 net_30_n135 0 1e15
.ends
