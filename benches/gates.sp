dogbone-cv gates: order of the 3.3 V gate edges, and V_D against a reference whose changeover halves break first
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* STIMULUS
* wake-up, then conversions at x = 0 and 0.9; x steps in the middle of the second C1 reset,
* while both sensor capacitors are shorted
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 pwl(0 0 22.475u 0 22.525u 0.9)

* REFERENCE COPY
* For the overlap comparison only; it is not part of the design. Each changeover keeps one shifter
* for its wiring nets and gets one more for each half, whose 1.2 V line closes 20 ns after the other
* half's line opens. The real lines are read through bridges, which load nothing, so the macro under
* test is unchanged. The halves' gate nets come from dogbone_cv.gates, which splits the extracted macro.
aref_in [busy rst_l rstf_l smp_l sel1_l sel2_l cba_l cbb_l trim_l]
+ [ref_on_d ref_rst_d ref_rstf_d ref_smp_d ref_sel1_d ref_sel2_d ref_cba_d ref_cbb_d ref_trim_d] reference_in
.model reference_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=0.1n fall_delay=0.1n)
.model reference_now d_buffer(rise_delay=0.1n fall_delay=0.1n)
.model reference_late_rise d_buffer(rise_delay=20n fall_delay=0.1n)
.model reference_late_fall d_buffer(rise_delay=0.1n fall_delay=20n)

aref_on ref_on_d ref_on_q reference_now
aref_rst ref_rst_d ref_rst_q reference_now
aref_rstf ref_rstf_d ref_rstf_q reference_now
aref_smp ref_smp_d ref_smp_q reference_now
aref_sel1 ref_sel1_d ref_sel1_q reference_now
aref_sel1_sum ref_sel1_d ref_sel1_sum_q reference_late_rise
aref_sel1_vs ref_sel1_d ref_sel1_vs_q reference_late_fall
aref_sel2 ref_sel2_d ref_sel2_q reference_now
aref_sel2_sum ref_sel2_d ref_sel2_sum_q reference_late_rise
aref_sel2_vs ref_sel2_d ref_sel2_vs_q reference_late_fall
aref_cba ref_cba_d ref_cba_q reference_now
aref_cba_vg ref_cba_d ref_cba_vg_q reference_late_rise
aref_cba_vss ref_cba_d ref_cba_vss_q reference_late_fall
aref_cbb ref_cbb_d ref_cbb_q reference_now
aref_cbb_vg ref_cbb_d ref_cbb_vg_q reference_late_rise
aref_cbb_vss ref_cbb_d ref_cbb_vss_q reference_late_fall
aref_trim ref_trim_d ref_trim_q reference_now
aref_trim_voc ref_trim_d ref_trim_voc_q reference_late_rise
aref_trim_vor ref_trim_d ref_trim_vor_q reference_late_fall

aref_out [ref_on_q ref_rst_q ref_rstf_q ref_smp_q ref_sel1_q ref_sel1_sum_q ref_sel1_vs_q ref_sel2_q ref_sel2_sum_q ref_sel2_vs_q
+ ref_cba_q ref_cba_vg_q ref_cba_vss_q ref_cbb_q ref_cbb_vg_q ref_cbb_vss_q ref_trim_q ref_trim_voc_q ref_trim_vor_q]
+ [ref_on_a ref_rst_a ref_rstf_a ref_smp_a ref_sel1_a ref_sel1_sum_a ref_sel1_vs_a ref_sel2_a ref_sel2_sum_a ref_sel2_vs_a
+ ref_cba_a ref_cba_vg_a ref_cba_vss_a ref_cbb_a ref_cbb_vg_a ref_cbb_vss_a ref_trim_a ref_trim_voc_a ref_trim_vor_a] reference_out
.model reference_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)

Xb_on ref_on_l ref_on_a vddl 0 sg13g2_buf_1
Xb_rst ref_rst_l ref_rst_a vddl 0 sg13g2_buf_1
Xb_rstf ref_rstf_l ref_rstf_a vddl 0 sg13g2_buf_1
Xb_smp ref_smp_l ref_smp_a vddl 0 sg13g2_buf_1
Xb_sel1 ref_sel1_l ref_sel1_a vddl 0 sg13g2_buf_1
Xb_sel1_sum ref_sel1_sum_l ref_sel1_sum_a vddl 0 sg13g2_buf_1
Xb_sel1_vs ref_sel1_vs_l ref_sel1_vs_a vddl 0 sg13g2_buf_1
Xb_sel2 ref_sel2_l ref_sel2_a vddl 0 sg13g2_buf_1
Xb_sel2_sum ref_sel2_sum_l ref_sel2_sum_a vddl 0 sg13g2_buf_1
Xb_sel2_vs ref_sel2_vs_l ref_sel2_vs_a vddl 0 sg13g2_buf_1
Xb_cba ref_cba_l ref_cba_a vddl 0 sg13g2_buf_1
Xb_cba_vg ref_cba_vg_l ref_cba_vg_a vddl 0 sg13g2_buf_1
Xb_cba_vss ref_cba_vss_l ref_cba_vss_a vddl 0 sg13g2_buf_1
Xb_cbb ref_cbb_l ref_cbb_a vddl 0 sg13g2_buf_1
Xb_cbb_vg ref_cbb_vg_l ref_cbb_vg_a vddl 0 sg13g2_buf_1
Xb_cbb_vss ref_cbb_vss_l ref_cbb_vss_a vddl 0 sg13g2_buf_1
Xb_trim ref_trim_l ref_trim_a vddl 0 sg13g2_buf_1
Xb_trim_voc ref_trim_voc_l ref_trim_voc_a vddl 0 sg13g2_buf_1
Xb_trim_vor ref_trim_vor_l ref_trim_vor_a vddl 0 sg13g2_buf_1

Xref vdda vddl 0 ref_e1 ref_e2 ref_ecom ref_vg ref_vor ref_voc ref_vd ref_on_l ref_rst_l ref_rstf_l ref_smp_l
+ ref_sel1_l ref_sel1_sum_l ref_sel1_vs_l ref_sel2_l ref_sel2_sum_l ref_sel2_vs_l ref_cba_l ref_cba_vg_l ref_cba_vss_l
+ ref_cbb_l ref_cbb_vg_l ref_cbb_vss_l ref_trim_l ref_trim_voc_l ref_trim_vor_l dogbone_reference

* reference's own sources and sensor, so that its charge kicks stay out of the macro under test
Rg_ref vg_src ref_vg 1k
Cg_ref ref_vg 0 20p
Ror_ref vor_src ref_vor 1k
Cor_ref ref_vor 0 20p
Roc_ref voc_src ref_voc 1k
Coc_ref ref_voc 0 20p
Xsensor_ref ref_e1 ref_e2 ref_ecom vx sensor cpe={cpe} cpcom={cpcom}
Cload_ref ref_vd 0 5p

.subckt dogbone_reference vdda vddl vss e1 e2 ecom vg vor voc vd on_l rst_l rstf_l smp_l
+ sel1_l sel1_sum_l sel1_vs_l sel2_l sel2_sum_l sel2_vs_l cba_l cba_vg_l cba_vss_l
+ cbb_l cbb_vg_l cbb_vss_l trim_l trim_voc_l trim_vor_l

* HALVES' LEVEL SHIFTERS
* The halves' own nets carry gate loads only; the macro's shifters still drive the wired lines.
Xlsel1_sum vdda vddl vss sel1_sum_l sel1_sum sel1b_sum lshift
Xlsel1_vs vdda vddl vss sel1_vs_l sel1_vs sel1b_vs lshift
Xlsel2_sum vdda vddl vss sel2_sum_l sel2_sum sel2b_sum lshift
Xlsel2_vs vdda vddl vss sel2_vs_l sel2_vs sel2b_vs lshift
Xlcba_vg vdda vddl vss cba_vg_l cba_vg cbab_vg lshift
Xlcba_vss vdda vddl vss cba_vss_l cba_vss cbab_vss lshift
Xlcbb_vg vdda vddl vss cbb_vg_l cbb_vg cbbb_vg lshift
Xlcbb_vss vdda vddl vss cbb_vss_l cbb_vss cbbb_vss lshift
Xltrim_voc vdda vddl vss trim_voc_l trim_voc trimb_voc lshift
Xltrim_vor vdda vddl vss trim_vor_l trim_vor trimb_vor lshift

* MACRO
* the extracted macro with each changeover half's gates on the nets above
Xmacro vdda vddl vss e1 e2 ecom vg vor voc vd on_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l
+ sel1_sum sel1b_sum sel1_vs sel1b_vs sel2_sum sel2b_sum sel2_vs sel2b_vs
+ cba_vg cbab_vg cba_vss cbab_vss cbb_vg cbbb_vg cbb_vss cbbb_vss
+ trim_voc trimb_voc trim_vor trimb_vor dogbone_split
.ends dogbone_reference

.save v(vdda) v(valid) v(vd) v(ref_vd) v(e1) v(e2) v(ecom) v(xdut.xint_sum)
+ v(xdut.pd) v(xdut.rst) v(xdut.rstb) v(xdut.rstf) v(xdut.rstfb) v(xdut.smp) v(xdut.smpb)
+ v(xdut.sel1) v(xdut.sel1b) v(xdut.sel2) v(xdut.sel2b) v(xdut.cba) v(xdut.cbab)
+ v(xdut.cbb) v(xdut.cbbb) v(xdut.trim) v(xdut.trimb)
+ v(xref.sel1_sum) v(xref.sel1b_sum) v(xref.sel1_vs) v(xref.sel1b_vs)
+ v(xref.sel2_sum) v(xref.sel2b_sum) v(xref.sel2_vs) v(xref.sel2b_vs)
+ v(xref.cba_vg) v(xref.cbab_vg) v(xref.cba_vss) v(xref.cbab_vss)
+ v(xref.trim_voc) v(xref.trimb_voc) v(xref.trim_vor) v(xref.trimb_vor)
.control
tran 10n 35.2u

* LEVELS
* Every gate edge is taken where it crosses vdda/2, where the two outputs of a shifter cross.
let h = 0.5*mean(v(vdda))
let hl = 0.5*vecmax(v(valid))
let period = 500n

* CONVERSION STARTS
* valid falls 24 T after its conversion's start; the windows below open T/4 ahead of each edge
meas tran valid_fall1 when v(valid)=$&hl fall=1 td=9u
meas tran valid_fall2 when v(valid)=$&hl fall=2 td=9u
let t0 = valid_fall1 - 24*period

* V_S1 SAMPLE, VS MOVING, MAKE BEFORE BREAK
* rstf opens at 7.5 T, smp at 8 T, rst closes at 8.5 T and sel1 opens at 9 T. The M3 order is the
* time from M3's later half turning on to the electrode switch's first half turning off.
let sample_order_ns = 1e3
let vs_order_ns = 1e3
let m3_order_ns = 1e3
let shifter_skew_ns = 0
foreach at 7.25 32.25
  let w = t0 + $at*period
  meas tran rstf_down when v(xdut.rstf)=$&h fall=1 td=$&w
  meas tran rstfb_up when v(xdut.rstfb)=$&h rise=1 td=$&w
  let w = w + 0.5*period
  meas tran smp_down when v(xdut.smp)=$&h fall=1 td=$&w
  meas tran smpb_up when v(xdut.smpb)=$&h rise=1 td=$&w
  let w = w + 0.5*period
  meas tran rst_up when v(xdut.rst)=$&h rise=1 td=$&w
  meas tran rstb_down when v(xdut.rstb)=$&h fall=1 td=$&w
  meas tran sel_down when v(xdut.sel1)=$&h fall=1 td=$&w
  meas tran selb_up when v(xdut.sel1b)=$&h rise=1 td=$&w
  let sample_order_ns = min(sample_order_ns, (min(smp_down, smpb_up) - max(rstf_down, rstfb_up))*1e9)
  let vs_first = min(min(rst_up, rstb_down), min(sel_down, selb_up))
  let vs_order_ns = min(vs_order_ns, (vs_first - max(smp_down, smpb_up))*1e9)
  let skew = rst_up - rstb_down
  let shifter_skew_ns = max(shifter_skew_ns, abs(skew)*1e9)
  let m3_order_ns = min(m3_order_ns, (min(sel_down, selb_up) - max(rst_up, rstb_down))*1e9)
end

* M3 AGAINST THE C2 ELECTRODE SWITCH
* rst closes at the start of the next conversion, 25 T, and sel2 opens at 25.5 T
foreach at 24.75 49.75
  let w = t0 + $at*period
  meas tran rst_up when v(xdut.rst)=$&h rise=1 td=$&w
  meas tran rstb_down when v(xdut.rstb)=$&h fall=1 td=$&w
  meas tran sel_down when v(xdut.sel2)=$&h fall=1 td=$&w
  meas tran selb_up when v(xdut.sel2b)=$&h rise=1 td=$&w
  let skew = rst_up - rstb_down
  let shifter_skew_ns = max(shifter_skew_ns, abs(skew)*1e9)
  let m3_order_ns = min(m3_order_ns, (min(sel_down, selb_up) - max(rst_up, rstb_down))*1e9)
end

* C_B TO VSS
* only while M3 is closed: after it closes at 8.5 T and 25 T, and before it opens at 10.5 T and 27 T.
* It returns on the edge that opens the finished electrode, 9 T and 25.5 T.
* Unit B stays at vss in the wide range.
let cb_order_ns = 1e3
foreach at 8.25 24.75 33.25
  let w = t0 + $at*period
  meas tran rst_up when v(xdut.rst)=$&h rise=1 td=$&w
  meas tran rstb_down when v(xdut.rstb)=$&h fall=1 td=$&w
  let w = w + 0.5*period
  meas tran cb_down when v(xdut.cba)=$&h fall=1 td=$&w
  meas tran cbab_up when v(xdut.cbab)=$&h rise=1 td=$&w
  let w = w + 1.5*period
  meas tran rst_down when v(xdut.rst)=$&h fall=1 td=$&w
  meas tran rstb_up when v(xdut.rstb)=$&h rise=1 td=$&w
  let after_close = min(cb_down, cbab_up) - max(rst_up, rstb_down)
  let before_open = min(rst_down, rstb_up) - max(cb_down, cbab_up)
  let cb_order_ns = min(cb_order_ns, min(after_close, before_open)*1e9)
end

* QUIET AFTER VALID
* A weighted sum of every gate's level changes at the first edge on any of them.
let level = (v(xdut.pd) gt h) + 2*(v(xdut.rst) gt h) + 4*(v(xdut.rstb) gt h) + 8*(v(xdut.rstf) gt h)
+ + 16*(v(xdut.rstfb) gt h) + 32*(v(xdut.smp) gt h) + 64*(v(xdut.smpb) gt h) + 128*(v(xdut.sel1) gt h)
+ + 256*(v(xdut.sel1b) gt h) + 512*(v(xdut.sel2) gt h) + 1024*(v(xdut.sel2b) gt h)
+ + 2048*(v(xdut.cba) gt h) + 4096*(v(xdut.cbab) gt h) + 8192*(v(xdut.cbb) gt h)
+ + 16384*(v(xdut.cbbb) gt h) + 32768*(v(xdut.trim) gt h) + 65536*(v(xdut.trimb) gt h)
let valid_quiet_ns = 1e3
foreach fall 1 2
  meas tran fall_at when v(valid)=$&hl fall=$fall td=9u
  meas tran level_at find level at=$&fall_at
  let moved = abs(level - level_at)
  meas tran first_edge when moved=0.5 rise=1 td=$&fall_at
  let valid_quiet_ns = min(valid_quiet_ns, (first_edge - fall_at - 0.5*period)*1e9)
end

let gate_order_ns = min(min(min(sample_order_ns, vs_order_ns), min(m3_order_ns, cb_order_ns)), valid_quiet_ns)

* FEEDBACK BY CONDUCTION
* OTA 1 has feedback while the summing node reaches vs through a conducting half of M3, or of an
* electrode switch's summing-node side and its sensor capacitor. A half conducts while its gate
* overdrives the nearer of its two terminals by more than 1.3 V, above the hv NMOS threshold with
* the body effect at 2 V on slow and cold. The figure is the total time with no conducting half
* while the OTA is powered, from the first C1 reset on.
let sum = v(xdut.xint_sum)
let vs = v(ecom)
let lo_m3 = (sum lt vs)*sum + (sum ge vs)*vs
let hi_m3 = (sum lt vs)*vs + (sum ge vs)*sum
let lo_e1 = (sum lt v(e1))*sum + (sum ge v(e1))*v(e1)
let hi_e1 = (sum lt v(e1))*v(e1) + (sum ge v(e1))*sum
let lo_e2 = (sum lt v(e2))*sum + (sum ge v(e2))*v(e2)
let hi_e2 = (sum lt v(e2))*v(e2) + (sum ge v(e2))*sum
let vt = 1.3
let paths = (v(xdut.rst) - lo_m3 gt vt) + (hi_m3 - v(xdut.rstb) gt vt)
+ + (v(xdut.sel1) - lo_e1 gt vt) + (hi_e1 - v(xdut.sel1b) gt vt)
+ + (v(xdut.sel2) - lo_e2 gt vt) + (hi_e2 - v(xdut.sel2b) gt vt)
let open = (paths lt 0.5)*(v(xdut.pd) lt h)
let from = t0 - 0.25*period
meas tran open_s integ open from=$&from to=35.1u
let feedback_gap_ns = open_s*1e9
meas tran fewest_paths min paths from=$&from to=35.1u

* CHANGEOVER OVERLAP
* At every crossing the later of a pair's two edges, less the earlier, is the time both halves conduct.
* The reference's gap is the time from the opening half's last edge to the closing half's first.
let sel1_overlap_ns = -1e3
let sel2_overlap_ns = -1e3
let cba_overlap_ns = -1e3
let trim_overlap_ns = -1e3
let reference_gap_ns = 1e3

foreach at 0.75 25.75
  let w = t0 + $at*period
  meas tran up when v(xdut.sel1)=$&h rise=1 td=$&w
  meas tran down when v(xdut.sel1b)=$&h fall=1 td=$&w
  let sel1_overlap_ns = max(sel1_overlap_ns, (up - down)*1e9)
  meas tran make_up when v(xref.sel1_sum)=$&h rise=1 td=$&w
  meas tran make_down when v(xref.sel1b_sum)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.sel1_vs)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.sel1b_vs)=$&h fall=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end
foreach at 8.75 33.75
  let w = t0 + $at*period
  meas tran down when v(xdut.sel1)=$&h fall=1 td=$&w
  meas tran up when v(xdut.sel1b)=$&h rise=1 td=$&w
  let sel1_overlap_ns = max(sel1_overlap_ns, (up - down)*1e9)
  meas tran make_down when v(xref.sel1_vs)=$&h fall=1 td=$&w
  meas tran make_up when v(xref.sel1b_vs)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.sel1_sum)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.sel1b_sum)=$&h rise=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end

foreach at 9.25 34.25
  let w = t0 + $at*period
  meas tran up when v(xdut.sel2)=$&h rise=1 td=$&w
  meas tran down when v(xdut.sel2b)=$&h fall=1 td=$&w
  let sel2_overlap_ns = max(sel2_overlap_ns, (up - down)*1e9)
  meas tran make_up when v(xref.sel2_sum)=$&h rise=1 td=$&w
  meas tran make_down when v(xref.sel2b_sum)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.sel2_vs)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.sel2b_vs)=$&h fall=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end
foreach at 25.25 50.25
  let w = t0 + $at*period
  meas tran down when v(xdut.sel2)=$&h fall=1 td=$&w
  meas tran up when v(xdut.sel2b)=$&h rise=1 td=$&w
  let sel2_overlap_ns = max(sel2_overlap_ns, (up - down)*1e9)
  meas tran make_down when v(xref.sel2_vs)=$&h fall=1 td=$&w
  meas tran make_up when v(xref.sel2b_vs)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.sel2_sum)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.sel2b_sum)=$&h rise=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end

foreach at 2.25 10.75 27.25 35.75
  let w = t0 + $at*period
  meas tran up when v(xdut.cba)=$&h rise=1 td=$&w
  meas tran down when v(xdut.cbab)=$&h fall=1 td=$&w
  let cba_overlap_ns = max(cba_overlap_ns, (up - down)*1e9)
  meas tran make_up when v(xref.cba_vg)=$&h rise=1 td=$&w
  meas tran make_down when v(xref.cbab_vg)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.cba_vss)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.cbab_vss)=$&h fall=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end
foreach at 8.75 25.25 33.75
  let w = t0 + $at*period
  meas tran down when v(xdut.cba)=$&h fall=1 td=$&w
  meas tran up when v(xdut.cbab)=$&h rise=1 td=$&w
  let cba_overlap_ns = max(cba_overlap_ns, (up - down)*1e9)
  meas tran make_down when v(xref.cba_vss)=$&h fall=1 td=$&w
  meas tran make_up when v(xref.cbab_vss)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.cba_vg)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.cbab_vg)=$&h rise=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end

foreach at 15.75 40.75
  let w = t0 + $at*period
  meas tran up when v(xdut.trim)=$&h rise=1 td=$&w
  meas tran down when v(xdut.trimb)=$&h fall=1 td=$&w
  let trim_overlap_ns = max(trim_overlap_ns, (up - down)*1e9)
  meas tran make_up when v(xref.trim_voc)=$&h rise=1 td=$&w
  meas tran make_down when v(xref.trimb_voc)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.trim_vor)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.trimb_vor)=$&h fall=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end
foreach at 25.25
  let w = t0 + $at*period
  meas tran down when v(xdut.trim)=$&h fall=1 td=$&w
  meas tran up when v(xdut.trimb)=$&h rise=1 td=$&w
  let trim_overlap_ns = max(trim_overlap_ns, (up - down)*1e9)
  meas tran make_down when v(xref.trim_vor)=$&h fall=1 td=$&w
  meas tran make_up when v(xref.trimb_vor)=$&h rise=1 td=$&w
  meas tran break_down when v(xref.trim_voc)=$&h fall=1 td=$&w
  meas tran break_up when v(xref.trimb_voc)=$&h rise=1 td=$&w
  let reference_gap_ns = min(reference_gap_ns, (min(make_up, make_down) - max(break_up, break_down))*1e9)
end

* V_D AGAINST THE REFERENCE
* read 20 ns before each valid fall, at x = 0 and then 0.9
let read = valid_fall1 - 20n
meas tran vd_zero find v(vd) at=$&read
meas tran ref_vd_zero find v(ref_vd) at=$&read
let read = valid_fall2 - 20n
meas tran vd_full find v(vd) at=$&read
meas tran ref_vd_full find v(ref_vd) at=$&read
let overlap_vd_zero_mv = abs(vd_zero - ref_vd_zero)*1e3
let overlap_vd_full_mv = abs(vd_full - ref_vd_full)*1e3
let overlap_vd_mv = max(overlap_vd_zero_mv, overlap_vd_full_mv)

print gate_order_ns sample_order_ns vs_order_ns m3_order_ns shifter_skew_ns cb_order_ns valid_quiet_ns
print feedback_gap_ns fewest_paths
print overlap_vd_mv overlap_vd_zero_mv overlap_vd_full_mv vd_zero vd_full
print sel1_overlap_ns sel2_overlap_ns cba_overlap_ns trim_overlap_ns reference_gap_ns
.endc
.end
