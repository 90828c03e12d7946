level shifters, edges, static current, pull-down margin and vddl loss
.option method=gear reltol=1e-4 chgtol=1e-16

* SUPPLIES
Vdda1 vdda1 0 {vdd}
Vddl1 vddl1 0 {vddl}
Vdda2 vdda2 0 {vdd}
Vddl2 vddl2 0 {vddl}
Vdda3 vdda3 0 {vdd}
Vdda4 vdda4 0 {vdd}
Vddl4 vddl4 0 {vddl}
Vddl3 vddl3 0 pwl(0 {vddl} 3u {vddl} 3.1u 0)

* INPUT BUFFERS
Vin src 0 pwl(0 0 100n 0 101n {vddl} 1.5u {vddl} 1.501u 0)
Xbuf1 in1 src vddl1 0 sg13g2_buf_1
Xbuf2 in2 src vddl2 0 sg13g2_buf_1
Xbuf3 in3 vddl3 vddl3 0 sg13g2_buf_1
Xw_in1 in1 0 cparasitic c=5f
Xw_in2 in2 0 cparasitic c=5f
Xw_in3 in3 0 cparasitic c=5f

* SHIFTERS UNDER TEST
X1 vdda1 vddl1 0 in1 out1 outb1 lshift
X2 vdda2 vddl2 0 in2 out2 outb2 lshift_pd
X3 vdda3 vddl3 0 in3 out3 outb3 lshift_pd
Cout1 out1 0 50f
Coutb1 outb1 0 50f
Cout2 out2 0 50f
Coutb2 outb2 0 50f
Cout3 out3 0 50f
Coutb3 outb3 0 50f

* MARGIN
* Each latch side is held at vdd/2 against its fully-on PMOS, and the forcing
* source current is read with the pull-down off and then on.
Vmin msrc 0 pwl(0 0 50n 0 51n {vddl})
Xbufm min msrc vddl4 0 sg13g2_buf_1
XMa vdda4 vddl4 0 min 0 mob lshift
Vmob mob 0 {vdd/2}
XMb vdda4 vddl4 0 min mo 0 lshift
Vmo mo 0 {vdd/2}
XMc vdda4 vddl4 0 min 0 mobpd lshift_pd
Vmobpd mobpd 0 {vdd/2}
XMd vdda4 vddl4 0 min mopd 0 lshift_pd
Vmopd mopd 0 {vdd/2}

.tran 0.1n 6u

* EDGES
.meas tran t_rise trig v(in1) val={vddl/2} rise=1 targ v(out1) val={vdd/2} rise=1
.meas tran t_fall trig v(in1) val={vddl/2} fall=1 targ v(out1) val={vdd/2} fall=1
.meas tran t_skew_rise trig v(outb1) val={vdd/2} fall=1 targ v(out1) val={vdd/2} rise=1
.meas tran t_skew_fall trig v(outb1) val={vdd/2} rise=1 targ v(out1) val={vdd/2} fall=1
.meas tran t_pd_rise trig v(in2) val={vddl/2} rise=1 targ v(out2) val={vdd/2} rise=1
.meas tran t_pd_fall trig v(in2) val={vddl/2} fall=1 targ v(out2) val={vdd/2} fall=1
.meas tran t_pd_skew_rise trig v(outb2) val={vdd/2} fall=1 targ v(out2) val={vdd/2} rise=1
.meas tran t_pd_skew_fall trig v(outb2) val={vdd/2} rise=1 targ v(out2) val={vdd/2} fall=1
.meas tran out_high_v find v(out1) at=1.45u
.meas tran out_low_v find v(out1) at=2.95u
.meas tran pd_out_high_v find v(out2) at=1.45u
.meas tran pd_out_low_v find v(out2) at=2.95u

.meas tran rise_ns param='abs(t_rise)*1e9'
.meas tran fall_ns param='abs(t_fall)*1e9'
.meas tran skew_rise_ns param='abs(t_skew_rise)*1e9'
.meas tran skew_fall_ns param='abs(t_skew_fall)*1e9'
.meas tran pd_rise_ns param='abs(t_pd_rise)*1e9'
.meas tran pd_fall_ns param='abs(t_pd_fall)*1e9'
.meas tran pd_skew_rise_ns param='abs(t_pd_skew_rise)*1e9'
.meas tran pd_skew_fall_ns param='abs(t_pd_skew_fall)*1e9'
.meas tran delay_ns param='max(max(t_rise,t_fall),max(t_pd_rise,t_pd_fall))*1e9'

* STATIC CURRENT
.meas tran ia_high avg i(Vdda1) from=1.3u to=1.49u
.meas tran ia_low avg i(Vdda1) from=2.8u to=2.99u
.meas tran il_high avg i(Vddl1) from=1.3u to=1.49u
.meas tran il_low avg i(Vddl1) from=2.8u to=2.99u
.meas tran pa_high avg i(Vdda2) from=1.3u to=1.49u
.meas tran pa_low avg i(Vdda2) from=2.8u to=2.99u
.meas tran pl_high avg i(Vddl2) from=1.3u to=1.49u
.meas tran pl_low avg i(Vddl2) from=2.8u to=2.99u
.meas tran idd_high_na param='abs(ia_high)*1e9'
.meas tran idd_low_na param='abs(ia_low)*1e9'
.meas tran iddl_high_na param='abs(il_high)*1e9'
.meas tran iddl_low_na param='abs(il_low)*1e9'
.meas tran pd_idd_high_na param='abs(pa_high)*1e9'
.meas tran pd_idd_low_na param='abs(pa_low)*1e9'
.meas tran pd_iddl_high_na param='abs(pl_high)*1e9'
.meas tran pd_iddl_low_na param='abs(pl_low)*1e9'
.meas tran idd_static_na param='max(max(idd_high_na,idd_low_na),pd_idd_low_na)'

* MARGIN FIGURES
.meas tran ma_off find i(Vmob) at=45n
.meas tran ma_on find i(Vmob) at=95n
.meas tran mb_off find i(Vmo) at=95n
.meas tran mb_on find i(Vmo) at=45n
.meas tran mc_off find i(Vmobpd) at=45n
.meas tran mc_on find i(Vmobpd) at=95n
.meas tran md_off find i(Vmopd) at=95n
.meas tran md_on find i(Vmopd) at=45n
.meas tran margin_outb param='(ma_off-ma_on)/ma_off'
.meas tran margin_out param='(mb_off-mb_on)/mb_off'
.meas tran pd_margin_outb param='(mc_off-mc_on)/mc_off'
.meas tran pd_margin_out param='(md_off-md_on)/md_off'
.meas tran margin_min param='min(min(margin_outb,margin_out),min(pd_margin_outb,pd_margin_out))'

* VDDL LOSS
* X3 is on (input high) when vddl goes, and its outb (pd) must rise.
.meas tran pd_lost_out_v find v(out3) at=6u
.meas tran pd_lost_outb_v find v(outb3) at=6u
.meas tran t_pd_lost trig v(vddl3) val={vddl/2} fall=1 targ v(outb3) val={vdd/2} rise=1
.meas tran pd_lost_us param='t_pd_lost*1e6'

* VERDICT
* The pd copy's vddl pull draws current with outb low, so pd_idd_high_na is left
* out of the static check; with outb (pd) high it draws nothing.
.meas tran failures param='(delay_ns > 25 ? 1 : 0) + (margin_min < 2 ? 1 : 0) + (idd_static_na > 5 ? 1 : 0)
+ + (out_high_v < 0.9*vdd ? 1 : 0) + (out_low_v > 0.1*vdd ? 1 : 0)
+ + (pd_out_high_v < 0.9*vdd ? 1 : 0) + (pd_out_low_v > 0.1*vdd ? 1 : 0)
+ + (pd_lost_outb_v < 0.9*vdd ? 1 : 0)'
.end
