.subckt diffamp vdda vss vs vor voc vd smp smpb rstf rstfb trim trimb pd ibias

* AMPLIFIER
Xota vdda vss vor sumd vd ibias pd ota

* INPUT CAPACITOR C_V
* six 0.5 pF units, so G_D = C_V/C_F = 1.5
Xcv1 sumd cvb cap_cmim w=18.2u l=18.2u
Xcv2 sumd cvb cap_cmim w=18.2u l=18.2u
Xcv3 sumd cvb cap_cmim w=18.2u l=18.2u
Xcv4 sumd cvb cap_cmim w=18.2u l=18.2u
Xcv5 sumd cvb cap_cmim w=18.2u l=18.2u
Xcv6 sumd cvb cap_cmim w=18.2u l=18.2u
XMnv cvb smp vs vss sg13_hv_nmos w=2u l=0.6u
XMpv cvb smpb vs vdda sg13_hv_pmos w=6u l=0.5u

* FEEDBACK CAPACITOR C_F
Xcf1 sumd vd cap_cmim w=18.2u l=18.2u
Xcf2 sumd vd cap_cmim w=18.2u l=18.2u
Xcf3 sumd vd cap_cmim w=18.2u l=18.2u
Xcf4 sumd vd cap_cmim w=18.2u l=18.2u
* minimum size, because its injection is the output offset that stays after the C_V path cancels
XMnf sumd rstf vd vss sg13_hv_nmos w=1u l=0.6u
XMpf sumd rstfb vd vdda sg13_hv_pmos w=1u l=0.5u

* TRIM CAPACITOR C_T
* C_T = C_F/2, so vd moves by half of V_OC - V_OR
Xct1 sumd ctb cap_cmim w=18.2u l=18.2u
Xct2 sumd ctb cap_cmim w=18.2u l=18.2u
XMnto ctb trimb vor vss sg13_hv_nmos w=1u l=0.6u
XMpto ctb trim vor vdda sg13_hv_pmos w=2u l=0.5u
XMntc ctb trim voc vss sg13_hv_nmos w=1u l=0.6u
XMptc ctb trimb voc vdda sg13_hv_pmos w=2u l=0.5u

* OUTPUT CLAMP
XMclamp vd pd vss vss sg13_hv_nmos w=1u l=0.6u

.ends diffamp
