.subckt cbarray vdda vss sum vg cba cbab cbb cbbb

* UNIT A
* 22.18 um square gives 0.741 pF with the fringe term
Xca sum bota cap_cmim w=22.18u l=22.18u
XMnav bota cba vg vss sg13_hv_nmos w=2u l=0.6u
XMpav bota cbab vg vdda sg13_hv_pmos w=6u l=0.5u
XMnag bota cbab vss vss sg13_hv_nmos w=2u l=0.6u

* UNIT B
* held at vss in the wide range
Xcb sum botb cap_cmim w=22.18u l=22.18u
XMnbv botb cbb vg vss sg13_hv_nmos w=2u l=0.6u
XMpbv botb cbbb vg vdda sg13_hv_pmos w=6u l=0.5u
XMnbg botb cbbb vss vss sg13_hv_nmos w=2u l=0.6u

* WIRING
* bottom plates also carry the MIM bottom-plate parasitic, about 2% of the unit
Xw_bota bota vss cparasitic c=20f
Xw_botb botb vss cparasitic c=20f
.ends cbarray
