.subckt bias vdda vss pd ibn1 ibn2

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* VGS OVER R CORE
* The core current is Vgs(Mn1)/R1 rather than a beta multiplier's 1/(mu R1^2),
* which moves by -24% and +45% over the corners. At W/L = 0.5, Mn1's Vgs tracks
* R1 from slow to fast and the current holds within a few percent.
XMn1 n1 nr vss vss sg13_hv_nmos w=2u l=4u ; about 0.93 V of Vgs at 2.5 uA
XMn2 vp n1 nr vss sg13_hv_nmos w=4u l=2u
XR1 nr vss vss rppd w=0.5u l=51u b=13 ; about 370 kOhm
XMp1 n1 vp vdda vdda sg13_hv_pmos w=5u l=4u ng=5
XMp2 vp vp vdda vdda sg13_hv_pmos w=5u l=4u ng=5

* OUTPUT MIRRORS
XMo1 ibn1 vp vdda vdda sg13_hv_pmos w=10u l=4u ng=10 ; 2x core
XMo2 ibn2 vp vdda vdda sg13_hv_pmos w=6u l=4u ng=6 ; 1.2x core

* START-UP
* A zero-current latch: x is high while the core is dead and pulls vp down
* through Ms, then the core current through Mnx and Mpy flips it for good.
* Mux and Mny must stay weaker than Mnx and Mpy at their running current.
XMs vp x sd vss sg13_hv_nmos w=0.5u l=4u ; weak, or it starves Mn2 and the latch never sees nr
XMsw sd pdb vss vss sg13_hv_nmos w=1u l=0.6u
XMnx x nr vss vss sg13_hv_nmos w=2u l=4u ; copy of Mn1
XMux x y vdda vdda sg13_hv_pmos w=0.3u l=20u
XMpy y vp vdda vdda sg13_hv_pmos w=1u l=4u
XMny y x vss vss sg13_hv_nmos w=0.3u l=10u

* POWER DOWN
* y is pulled low so that the latch is armed when pd falls.
XMpdp vp pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpdn n1 pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdy y pd vss vss sg13_hv_nmos w=1u l=0.6u

* WIRING
Xw_vp vp vss cparasitic c=10f
Xw_n1 n1 vss cparasitic c=8f
Xw_nr nr vss cparasitic c=10f
Xw_x x vss cparasitic c=5f
Xw_y y vss cparasitic c=5f
Xw_sd sd vss cparasitic c=5f
Xw_pdb pdb vss cparasitic c=5f
.ends bias
