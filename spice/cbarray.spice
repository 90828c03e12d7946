.subckt cbarray vdda vss sum vg cba cbab cbb cbbb

* UNIT A
* two 15.67 um squares give 0.741 pF with the fringe term, placed A B B A
Xca1 sum bota cap_cmim w=15.67u l=15.67u
Xca2 sum bota cap_cmim w=15.67u l=15.67u
XMnav bota cba vg vss sg13_hv_nmos w=2u l=0.6u
XMpav bota cbab vg vdda sg13_hv_pmos w=6u l=0.5u
XMnag bota cbab vss vss sg13_hv_nmos w=2u l=0.6u

* UNIT B
* held at vss in the wide range
Xcb1 sum botb cap_cmim w=15.67u l=15.67u
Xcb2 sum botb cap_cmim w=15.67u l=15.67u
XMnbv botb cbb vg vss sg13_hv_nmos w=2u l=0.6u
XMpbv botb cbbb vg vdda sg13_hv_pmos w=6u l=0.5u
XMnbg botb cbbb vss vss sg13_hv_nmos w=2u l=0.6u
.ends cbarray
