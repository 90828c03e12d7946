.subckt ota vdda vss inp inn out ibias pd

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* BIAS MIRROR
XMref ibias ibias vss vss sg13_hv_nmos w=4u l=2u ; the bias block was sized for this diode
XMtail tail ibias vss vss sg13_hv_nmos w=28u l=2u ng=7 ; 7x reference, 35 uA at OTA 1
XMsink out ibias vss vss sg13_hv_nmos w=288u l=4u ng=36 ; 190 uA at OTA 1, long for output resistance

* INPUT STAGE
XMinp o1 inp tail vss sg13_hv_nmos w=27u l=1.5u ng=3 ; 40 um2 for offset, L for first-stage gain
XMinn d1 inn tail vss sg13_hv_nmos w=27u l=1.5u ng=3
XMld1 d1 d1 vdda vdda sg13_hv_pmos w=14u l=1u ng=2 ; same L and finger as the driver
XMld2 o1 d1 vdda vdda sg13_hv_pmos w=14u l=1u ng=2

* OUTPUT STAGE
XMdrv out o1 vdda vdda sg13_hv_pmos w=154u l=1u ng=22 ; 11x the load pair, matching the sink current

* COMPENSATION
* Rz is ten times 1/gm of the driver on purpose. Its left-half-plane zero near 3 MHz offsets the pole of the
* 2 kOhm reset switch into 17.5 pF, which otherwise costs the reset loop 30 degrees.
XRz o1 cz vss rppd w=2u l=50u ; about 6.6 kOhm
XCc cz out cap_cmim w=82u l=82u ; 10 pF

* POWER DOWN
XMpdref ibias pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdld d1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpddrv o1 pdb vdda vdda sg13_hv_pmos w=1u l=0.5u

* WIRING
Xw_ibias ibias vss cparasitic c=20f
Xw_tail tail vss cparasitic c=10f
Xw_inp inp vss cparasitic c=10f
Xw_inn inn vss cparasitic c=10f
Xw_d1 d1 vss cparasitic c=10f
Xw_o1 o1 vss cparasitic c=20f
Xw_cz cz vss cparasitic c=10f
Xw_out out vss cparasitic c=30f
Xw_pd pd vss cparasitic c=10f
Xw_pdb pdb vss cparasitic c=5f
.ends ota
