.subckt intsw vdda vss e1 e2 sum vs rst rstb sel1 sel1b sel2 sel2b

* ELECTRODE 1
* PMOS carries near 2 V at ss, where the NMOS is off by body effect
* Half size but for the summing-node PMOS: less noise charge into the integrator; at 6 um C1's reset did not settle at slow, x = 0.9
XMn1s e1 sel1 sum vss sg13_hv_nmos w=2u l=0.6u
XMp1s e1 sel1b sum vdda sg13_hv_pmos w=12u l=0.5u
XMn1c e1 sel1b vs vss sg13_hv_nmos w=2u l=0.6u
XMp1c e1 sel1 vs vdda sg13_hv_pmos w=6u l=0.5u

* ELECTRODE 2
* mirror image of electrode 1
XMn2s e2 sel2 sum vss sg13_hv_nmos w=2u l=0.6u
XMp2s e2 sel2b sum vdda sg13_hv_pmos w=12u l=0.5u
XMn2c e2 sel2b vs vss sg13_hv_nmos w=2u l=0.6u
XMp2c e2 sel2 vs vdda sg13_hv_pmos w=6u l=0.5u

* RESET M3
* small, because its charge injection lands on the summing node at every integrate edge
XMn3 sum rst vs vss sg13_hv_nmos w=2u l=0.6u
XMp3 sum rstb vs vdda sg13_hv_pmos w=6u l=0.5u

.ends intsw
