.subckt bias vdda vss pd ibn1 ibn2

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* BETA MULTIPLIER CORE
* Mn1 runs at the OTA input pair's current density (about 0.95 uA/sq), so the input pair's gm
* follows gm(Mn1) = 2(1 - 1/sqrt(K))/(n R1) with K = 4. Simulated gm(Mn1) R1 is 0.89 to 0.92.
XMn1 vn vn vss vss sg13_hv_nmos w=4u l=1.5u ; 2.5 uA, the input pair's L and inversion level
XMn2 vp vn nr vss sg13_hv_nmos w=16u l=1.5u ng=4 ; K = 4
XR1 nr vss vss rppd w=1u l=29.5u b=3 ; about 31 kOhm, 2.5 uA at tt
XMp1 vn vp vdda vdda sg13_hv_pmos w=5u l=4u ng=5 ; long for supply rejection
XMp2 vp vp vdda vdda sg13_hv_pmos w=5u l=4u ng=5

* OUTPUT MIRRORS
XMo1 ibn1 vp vdda vdda sg13_hv_pmos w=10u l=4u ng=10 ; 2x core
XMo2 ibn2 vp vdda vdda sg13_hv_pmos w=6u l=4u ng=6 ; 1.2x core

* START-UP
* A zero-current latch: x is high while the core is dead and pulls vp down
* through Ms, then the core current through Mnx and Mpy flips it for good.
* Mux and Mny must stay weaker than Mnx and Mpy at their running current.
XMs vp x sd vss sg13_hv_nmos w=1u l=1u
XMsw sd pdb vss vss sg13_hv_nmos w=1u l=0.6u
XMnx x vn vss vss sg13_hv_nmos w=4u l=1.5u ; copy of Mn1
XMux x y vdda vdda sg13_hv_pmos w=0.3u l=20u
XMpy y vp vdda vdda sg13_hv_pmos w=1u l=4u
XMny y x vss vss sg13_hv_nmos w=0.3u l=10u

* POWER DOWN
* y is pulled low so that the latch is armed when pd falls.
XMpdp vp pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpdn vn pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdy y pd vss vss sg13_hv_nmos w=1u l=0.6u

* WIRING
Xw_vp vp vss cparasitic c=10f
Xw_vn vn vss cparasitic c=8f
Xw_nr nr vss cparasitic c=12f
Xw_x x vss cparasitic c=5f
Xw_y y vss cparasitic c=5f
Xw_sd sd vss cparasitic c=5f
Xw_pdb pdb vss cparasitic c=5f
.ends bias
