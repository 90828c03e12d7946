.subckt ota vdda vss inp inn out ibias pd

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* BIAS MIRROR
XMref ibias ibias vss vss sg13_hv_nmos w=4u l=2u ; the bias block was sized for this diode
XMtail tail ibias vss vss sg13_hv_nmos w=24u l=2u ng=6 ; 6x reference
XMsink out ibias vss vss sg13_hv_nmos w=160u l=2u ng=40 ; 40x reference

* INPUT STAGE
XMinp o1 inp tail vss sg13_hv_nmos w=40u l=1u ng=4 ; 40 um2 for offset
XMinn d1 inn tail vss sg13_hv_nmos w=40u l=1u ng=4
XMld1 d1 d1 vdda vdda sg13_hv_pmos w=10u l=2u ng=2
XMld2 o1 d1 vdda vdda sg13_hv_pmos w=10u l=2u ng=2

* OUTPUT STAGE
XMdrv out o1 vdda vdda sg13_hv_pmos w=133u l=2u ng=14 ; current ratio to the load pair, so no systematic offset

* COMPENSATION
XRz o1 cz vss rppd w=2u l=12u ; about 1/gm of the output stage
XCc cz out cap_cmim w=82u l=82u ; 10 pF

* POWER DOWN
XMpdref ibias pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdld d1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpddrv o1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u

* WIRING
Xw_ibias ibias vss cparasitic c=20f
Xw_tail tail vss cparasitic c=10f
Xw_d1 d1 vss cparasitic c=10f
Xw_o1 o1 vss cparasitic c=20f
Xw_cz cz vss cparasitic c=10f
Xw_pdb pdb vss cparasitic c=5f
.ends ota
