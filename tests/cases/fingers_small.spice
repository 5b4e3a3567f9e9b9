* Test input of layout/fold_fingers.py, written for the test: three fingers of
* one transistor (one drawn the other way round), a finger of another gate, a
* finger that Magic gives no source area, a resistor and a capacitor.
.subckt fingers VDDA VSS IN OUT
X1 OUT IN VSS VSS sg13_hv_nmos ad=1p pd=6u as=2p ps=10u w=4u l=1u pre_layout=0
X2 VSS IN OUT VSS sg13_hv_nmos ad=3p pd=14u as=1p ps=6u w=4u l=1u pre_layout=0
X3 OUT IN VSS VSS sg13_hv_nmos
+ ad=1p pd=6u as=1p ps=6u w=4u l=1u pre_layout=0
X4 OUT VDDA VSS VSS sg13_hv_nmos ad=1p pd=6u as=1p ps=6u w=4u l=1u pre_layout=0
X5 OUT IN VSS VSS sg13_hv_nmos ad=1p pd=6u as=0 ps=0 w=4u l=1u pre_layout=0
X6 OUT VSS VSS rppd l=10u w=0.5u b=0
C1 OUT VSS 1f
.ends fingers
