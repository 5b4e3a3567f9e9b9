* nw_ladder written for the tests of ladder_compact.py: a wired net that the
* schematic does not name (an unlabelled track), beside a unit's body
.subckt nw_ladder VREFH VREFL VSS VDDA BB8 BB7 BB6 BB5 BB4 BB3 BB2 BB1 BB0 VDAC
X0 tap4 net_35_n135_43 VSS rppd l=0.27m w=3.5u b=0 postsim=1
Rw0 net_35_n135_43 net_35_n135_43__a_7000_n27086t0 0.5
Cw0 net_35_n135_43 VSS 2e-15
Cw1 net_30_n135 VSS 1e-13
Rfloat0 net_30_n135 0 1e15
.ends
