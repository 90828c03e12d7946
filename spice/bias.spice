.subckt bias vdda vss pd ibn1 ibn2

* POWER-DOWN INVERTER
XMpdbp pdb pd vdda vdda sg13_hv_pmos w=0.5u l=0.5u
XMpdbn pdb pd vss vss sg13_hv_nmos w=0.5u l=0.6u

* BETA MULTIPLIER CORE
* Mn1 runs at the OTA input pair's current density (about 0.95 uA/sq), so the input pair's gm
* follows gm(Mn1) = 2(1 - 1/sqrt(K))/(n R1) with K = 4. Simulated gm(Mn1) R1 is 0.89 to 0.92.
XMn1 vn vn vss vss sg13_hv_nmos w=4u l=1.5u ; 2.5 uA, the input pair's L and inversion level
XMn2 vp vn nr vss sg13_hv_nmos w=16u l=1.5u ng=4 ; K = 4, drawn as two 2-finger halves either side of Mn1
XR1 nr vss vss rppd w=1u l=29.5u b=3 ; about 31 kOhm, 2.5 uA at tt
XMp1 vn vp vdda vdda sg13_hv_pmos w=5u l=4u ng=5 ; long for supply rejection
XMp2 vp vp vdda vdda sg13_hv_pmos w=5u l=4u ng=5

* OUTPUT FILTER
* A replica branch at twice the core current drives the low-pass to the output mirrors' gates. R_S's
* and the core's wideband noise stay out of the OTAs, and the mirrors' drains go into the OTAs' own
* diodes, so no output swing reaches vpf. The filter hangs on vq and not on vp, because at vp its
* charge held the core near zero current after the start-up latch let go (6.5 us at tt with 2 pF).
XMn3 vq vn nq vss sg13_hv_nmos w=32u l=1.5u ng=8 ; 2x Mn2, at Mn2's drain voltage, drawn as four 2-finger quarters around Mn2
XR3a nq vss vss rppd w=1u l=29.5u b=3 ; two copies of R1, so the replica carries twice the core current
XR3b nq vss vss rppd w=1u l=29.5u b=3
XMp3 vq vq vdda vdda sg13_hv_pmos w=10u l=4u ng=10 ; 2x Mp2, so vq sits at vp
* tau is 0.29 us with the mirrors' gates and 0.35 us with res and cap at wcs, so vpf settles to 1%
* of the current inside the start-up time. 5 uA slews C by 1 V in 0.6 us.
XRf vq vpf vss rppd w=1u l=56.6u b=5 ; 90 kOhm
XCf vpf vdda cap_cmim w=44.7u l=44.7u ; 3 pF, to vdda so vsg holds on supply steps
* Cf is drawn as two plates of 44.7u x 22.35u in parallel (1.5 pF each, 3 pF in all), so that the cell
* stays 35 um high. LVS merges them into this device.

* OUTPUT MIRRORS
XMo1 ibn1 vpf vdda vdda sg13_hv_pmos w=10u l=4u ng=10 ; 1x replica
XMo2 ibn2 vpf vdda vdda sg13_hv_pmos w=6u l=4u ng=6 ; 0.6x replica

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
XMpdq vq pdb vdda vdda sg13_hv_pmos w=1u l=0.5u
XMpdn vn pd vss vss sg13_hv_nmos w=1u l=0.6u
XMpdy y pd vss vss sg13_hv_nmos w=1u l=0.6u

.ends bias
