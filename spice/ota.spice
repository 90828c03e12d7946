.subckt ota vdda vss inp inn out ibias pd

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* BIAS MIRROR
XMref ibias ibias vss vss sg13_hv_nmos w=4u l=2u ; the bias block was sized for this diode
XMtail tail ibias vss vss sg13_hv_nmos w=56u l=2u ng=14 ; 14x reference, 70 uA at OTA 1: twice the gm for twice Cc
XMsink out ibias vss vss sg13_hv_nmos w=280u l=4u ng=35 ; 35x reference, long for output resistance; 35 not 36 fingers keeps the active current under 445 uA

* INPUT STAGE
* Each side is two halves of six 4.5 um fingers, drawn ABBA between dummies
XMinp1 o1 inp tail vss sg13_hv_nmos w=27u l=1.5u ng=6 ; twice as wide with twice the tail, so the crossover holds with twice Cc; 81 um2 for offset
XMinn1 d1 inn tail vss sg13_hv_nmos w=27u l=1.5u ng=6
XMinn2 d1 inn tail vss sg13_hv_nmos w=27u l=1.5u ng=6
XMinp2 o1 inp tail vss sg13_hv_nmos w=27u l=1.5u ng=6
XMld1a d1 d1 vdda vdda sg13_hv_pmos w=14u l=3u ; long: lower gm and less flicker, so less of their noise refers to the input
XMld2a o1 d1 vdda vdda sg13_hv_pmos w=14u l=3u
XMld2b o1 d1 vdda vdda sg13_hv_pmos w=14u l=3u
XMld1b d1 d1 vdda vdda sg13_hv_pmos w=14u l=3u

* OUTPUT STAGE
XMdrv out o1 vdda vdda sg13_hv_pmos w=392u l=1u ng=28 ; 28 fingers of 14 um, for headroom at 2.6 V out with the fast corner's current

* COMPENSATION
* Rz is several times 1/gm of the driver on purpose. Its left-half-plane zero near 3 MHz offsets the pole of the
* 2 kOhm reset switch into 17.5 pF, which otherwise costs the reset loop 30 degrees.
XRz o1 cz vss rppd w=2u l=25u ; about 3.3 kOhm, half of before, so the zero stays where it was with twice Cc
* Cc is four plates in parallel, because the cmim PCell stops at 8 pF; the sampled OTA noise goes about as kT/Cc, so twice the earlier 10 pF
XCc1 cz out cap_cmim w=76u l=44.2u ; 20 pF in all
XCc2 cz out cap_cmim w=76u l=44.2u
XCc3 cz out cap_cmim w=76u l=44.2u
XCc4 cz out cap_cmim w=76u l=44.2u

* POWER DOWN
XMpdref ibias pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdld d1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpddrv o1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u

.ends ota
