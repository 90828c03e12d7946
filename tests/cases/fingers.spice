* Test input written for tests/test_merge.py: three fingers of one device, two of them flipped,
* one finger of another width on the same nets, a device on another gate, and a capacitor.
.subckt pair out in tail vss
X0 out in tail vss sg13_hv_nmos ad=0.855p pd=4.88u as=1.53p ps=9.68u w=4.5u l=1.5u pre_layout=0
X1 tail in out vss sg13_hv_nmos ad=0.855p pd=4.88u as=0.855p ps=4.88u w=4.5u l=1.5u pre_layout=0
X2 tail in out vss sg13_hv_nmos ad=1.53p pd=9.68u as=0.855p ps=4.88u w=4.5u l=1.5u pre_layout=0
X3 out in tail vss sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=1.5u pre_layout=0
X4 out vss tail vss sg13_hv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=1.5u pre_layout=0
X5 out vss cap_cmim l=18.2u w=18.2u
Cw0 out in 1.5e-15
.ends pair
