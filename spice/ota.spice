.subckt ota vdda vss inp inn out ibias pd

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* BIAS MIRROR
XMref ibias ibias vss vss sg13_hv_nmos w=4u l=2u ; the bias block was sized for this diode
XMtail tail ibias vss vss sg13_hv_nmos w=28u l=2u ng=7 ; 7x reference, 35 uA at OTA 1
XMsink out ibias vss vss sg13_hv_nmos w=288u l=4u ng=36 ; 190 uA at OTA 1, long for output resistance

* INPUT STAGE
* Each side is two halves of 4.5 um fingers, drawn ABBA between dummies
XMinp1 o1 inp tail vss sg13_hv_nmos w=13.5u l=1.5u ng=3 ; 40 um2 for offset, L for first-stage gain
XMinn1 d1 inn tail vss sg13_hv_nmos w=13.5u l=1.5u ng=3
XMinn2 d1 inn tail vss sg13_hv_nmos w=13.5u l=1.5u ng=3
XMinp2 o1 inp tail vss sg13_hv_nmos w=13.5u l=1.5u ng=3
XMld1a d1 d1 vdda vdda sg13_hv_pmos w=7u l=1u ; same L and finger as the driver
XMld2a o1 d1 vdda vdda sg13_hv_pmos w=7u l=1u
XMld2b o1 d1 vdda vdda sg13_hv_pmos w=7u l=1u
XMld1b d1 d1 vdda vdda sg13_hv_pmos w=7u l=1u

* OUTPUT STAGE
XMdrv out o1 vdda vdda sg13_hv_pmos w=392u l=1u ng=28 ; 28x the load pair, for headroom at 2.6 V out with the fast corner's current

* COMPENSATION
* Rz is several times 1/gm of the driver on purpose. Its left-half-plane zero near 3 MHz offsets the pole of the
* 2 kOhm reset switch into 17.5 pF, which otherwise costs the reset loop 30 degrees.
XRz o1 cz vss rppd w=2u l=50u ; about 6.6 kOhm
* Cc is two halves in parallel, because the cmim PCell stops at 8 pF
XCc1 cz out cap_cmim w=76u l=44.2u ; 10 pF in all
XCc2 cz out cap_cmim w=76u l=44.2u

* POWER DOWN
XMpdref ibias pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdld d1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpddrv o1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u

.ends ota
