.subckt lshift vdda vddl vss in out outb

* INPUT INVERTER
XMin inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
XMip inb in vddl vddl sg13_lv_pmos w=1u l=0.13u

* LATCH
* Sized for a 2x pull-down margin at sf, -40 C, vddl 1.14 V and vdda 3.6 V,
* where the NMOS has about 0.3 V of overdrive against a near-fast PMOS.
XMn1 outb in vss vss sg13_hv_nmos w=2u l=0.45u
XMn2 out inb vss vss sg13_hv_nmos w=2u l=0.45u
XMp1 outb out vdda vdda sg13_hv_pmos w=0.5u l=2u
XMp2 out outb vdda vdda sg13_hv_pmos w=0.5u l=2u
.ends lshift

.subckt lshift_pd vdda vddl vss in out outb
X1 vdda vddl vss in out outb lshift

* VDDL-ABSENT PULL
* With vddl at 0 V both pull-downs are off, so the Mw chain lifts outb and Mk
* then holds out low. The chain is gated by vddl, so it still draws about
* 60 nA through Mn1 while outb is low and vddl is present, and nothing with outb high.
XMw1 pa vddl vdda vdda sg13_hv_pmos w=0.15u l=50u
XMw2 outb vddl pa vdda sg13_hv_pmos w=0.15u l=50u
XMk out outb vss vss sg13_hv_nmos w=0.3u l=1u
.ends lshift_pd
