dogbone-cv output noise, narrow range: .noise of the real front end in each frozen phase
.include ../spice/integrator.spice
.include ../spice/diffamp.spice
.include ../spice/dogbone.spice
.include include/sensor.inc
.option method=gear reltol=1e-4 chgtol=1e-16

* NARROW RANGE AT ZERO DISPLACEMENT
* C_B is both units, each electrode and ecom carry 8 pF, and G_D = 1.5.
.param cb=1.48p c0=4p cpe=8p cpcom=8p cv=3p cf=2p ct=1p gd=1.5 x=0
.param c1={c0/(1 - x)} c2={c0/(1 + x)}
.csparam cb={cb} c0={c0} cpe={cpe} cv={cv} cf={cf} ct={ct} gd={gd}

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* REFERENCES
* 1 kOhm with 20 pF as in the whole-circuit benches. The resistors are noiseless, because their
* noise would stand for the reference buffer's, which is outside the macro.
Vg_src vg_src 0 dc 2.0 ac 1
Rg vg_src vg 1k noisy=0
Cg vg 0 20p
Vor_src vor_src 0 1.4
Ror vor_src vor 1k noisy=0
Cor vor 0 20p
Voc_src voc_src 0 1.4
Roc voc_src voc 1k noisy=0
Coc voc 0 20p

* PHASES
* Static 1.2 V levels into the real level shifters, set for each frozen phase by alterparam
.param rstv=1 selv=1 cbv=0 rstfv=1
Von on_l 0 {vddl}
Vrst rst_l 0 {rstv*vddl}
Vsel1 sel1_l 0 {selv*vddl}
Vsel2 sel2_l 0 {(1 - selv)*vddl}
Vcba cba_l 0 {cbv*vddl}
Vcbb cbb_l 0 {cbv*vddl}
Vrstf rstf_l 0 {rstfv*vddl}
Vsmp smp_l 0 {vddl}
Vtrim trim_l 0 0

* ANALOG TOP
Xdut vdda vddl 0 e1 e2 ecom vg vor voc vd on_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l dogbone

* SENSOR AND NEXT STAGE
Xsensor e1 e2 ecom vx sensor cpe={cpe} cpcom={cpcom}
Vx vx 0 {x}
Cload vd 0 5p

* OPERATING POINT
* With M3 or the C_F reset open, the summing nodes have no DC path. Noiseless 1 GOhm across each
* sensor capacitor and across C_F sets the operating point and leaves its poles below 100 Hz.
Rdc1 e1 ecom 1G noisy=0
Rdc2 e2 ecom 1G noisy=0
Rdc3 xdut.xdiff_sumd vd 1G noisy=0
.nodeset v(ecom)=2.0 v(xdut.xint_sum)=2.0 v(e1)=2.0 v(e2)=2.0 v(vd)=1.4 v(xdut.xdiff_sumd)=1.4 v(xdut.xdiff_cvb)=2.0

* FROZEN CHARGES
* Each probe is a noiseless B source that weights node voltages into the charge that a switch
* traps when it opens, divided by the capacitor that later holds it.
* Summing island (summing node, active electrode and C_B top plates) when M3 opens, over the active
* sensor capacitor. The net names are those of the extracted macro.
Bm3a m3a 0 V = ((cb/2)*(2*v(xdut.xint_sum) - v(xdut.xint_xcb_bota) - v(xdut.xint_xcb_botb)) + cpe*v(e1) + c1*(v(e1) - v(ecom)))/c1
Bm3b m3b 0 V = ((cb/2)*(2*v(xdut.xint_sum) - v(xdut.xint_xcb_bota) - v(xdut.xint_xcb_botb)) + cpe*v(e2) + c2*(v(e2) - v(ecom)))/c2
* OTA 2 summing node when the C_F reset opens, over C_F
Brstf rstfq 0 V = ((cv + ct + cf)*v(xdut.xdiff_sumd) - cv*v(xdut.xdiff_cvb) - cf*v(vd) - ct*v(xdut.xdiff_ctb))/cf

* WEIGHTING
* The samples are about 11 us apart at most, so low-frequency noise in them is correlated. The
* post-processing adds each device's samples into V_D with their signed gains: -G_D at the C1 M3
* opening (2T), -1 at the C_F reset opening (7.5T), +G_D at the C2 M3 opening (10.5T) and +1 at the
* read (24T), T = 500 ns. With a_i(f) the gain times the signed root of the device's spectrum in
* that phase, its variance is the integral of |sum_i a_i(f) exp(j 2 pi f t_i)|^2 df. The
* independent sum is printed beside it. Below about 300 Hz the 1 GOhm resistors bend the transfers
* of the open phases, which leaves about 4 uV more than the sampled circuit at tt.

* SIGNS
* .noise gives each device's output power in a phase, not its sign. A noisy 1e12 Ohm resistor from
* a net to ground and another from it to vg give |Y_n|^2 and |Y_n - Y_vg|^2, where Y is the
* transimpedance from a current into a net to the probe. Together with vg's own resistor they give
* Re(Y_n Y_vg*), and the AC run of each phase gives the sign of Y_vg. The resistors' own noise is
* left out of the estimate. A device on a net without them counts as independent, and such devices
* may carry at most 1% of the noise. At 1e15 Ohm the hold phase's operating point at slow fell onto
* the rail, because the nets that only the schematic or only the extraction has were left floating.
.include include/references.inc

* IDEAL KT/C
* An RC of each sampled capacitor integrates to exactly kT/C at the corner temperature.
Vk 0 k0 dc 0 ac 1
Rk1 k0 k1 1k
Ck1 k1 0 {cb + cpe + c0}
Rk2 k0 k2 1k
Ck2 k2 0 {cv}
Rk3 k0 k3 1k
Ck3 k3 0 {cv + ct + cf}

.control

* IDEAL KT/C
noise v(k1) Vk dec 20 1 10G
noise v(k2) Vk dec 20 1 10G
noise v(k3) Vk dec 20 1 10G

* FROZEN PHASES
* Each phase writes its per-device spectra and the V_G transfer of its probe for the weighting,
* first at x = 0 and then at x = 0.45. Each noise run adds a spectrum plot and an integrated plot.
* C1 reset: M3 closed, e1 on the summing node, C_B bottoms at vss, C_F reset, C_V tracking vs
* End of C1 integrate: M3 open, C_B bottoms at vg, C_F reset still closed with C_V on vs
* C2 reset: e2 on the summing node, M3 closed, C_B bottoms at vss, C_F reset open
* Hold after C2: M3 and the C_F reset open, C_B bottoms at vg, C_V on vs
* C_V stays on vs in C2 reset, where the sequence opens it, to keep a DC path on cvb.
foreach xs 0 45
  if $xs = 45
    alterparam x=0.45
  end
  alterparam rstv=1
  alterparam selv=1
  alterparam cbv=0
  alterparam rstfv=1
  reset
  noise v(m3a) Vg_src dec 20 1 10G 1
  setplot previous
  write noise_x{$xs}_reset1.raw
  ac dec 20 1 10G
  write ac_x{$xs}_reset1.raw v(m3a)

  alterparam rstv=0
  alterparam cbv=1
  reset
  noise v(rstfq) Vg_src dec 20 1 10G 1
  setplot previous
  write noise_x{$xs}_integrate1.raw
  ac dec 20 1 10G
  write ac_x{$xs}_integrate1.raw v(rstfq)

  alterparam rstv=1
  alterparam selv=0
  alterparam cbv=0
  alterparam rstfv=0
  reset
  noise v(m3b) Vg_src dec 20 1 10G 1
  setplot previous
  write noise_x{$xs}_reset2.raw
  ac dec 20 1 10G
  write ac_x{$xs}_reset2.raw v(m3b)

  alterparam rstv=0
  alterparam cbv=1
  reset
  noise v(vd) Vg_src dec 20 1 10G 1
  setplot previous
  write noise_x{$xs}_hold.raw
  ac dec 20 1 10G
  write ac_x{$xs}_hold.raw v(vd)
end

* INTEGRATED NOISE, X = 0
let kt_sum = noise2.onoise_total
let kt_cv = noise4.onoise_total
let kt_cf = noise6.onoise_total
let vn_m3 = noise8.onoise_total
let vn_rstf = noise10.onoise_total
let vn_m3b = noise12.onoise_total
let vn_hold = noise14.onoise_total

* SAMPLES TAKEN AS INDEPENDENT
* The M3 charge lands on the active capacitor and moves V_S by Q/C, once for C1 and once for C2,
* and V_D follows G_D (V_S1 - V_S2). The C_F reset charge lands on C_F, and it carries OTA 1's
* noise at vs as sampled on C_V. The hold figure is V_D as read, with OTA 1 at vs through G_D.
* The post-processing weights the same samples by their spacing (dogbone_cv.noise).
let ota1_uv = 1e6 * gd * sqrt(vn_m3^2 + vn_m3b^2)
let ota2_uv = 1e6 * vn_rstf
let hold_uv = 1e6 * vn_hold

* IDEAL FLOORS
* kT/C of each sampling with a noiseless amplifier, printed for comparison. The real switches
* are in the figures above, so these are not added again.
let ktc_sum_uv = 1e6 * kt_sum * (cb + cpe + c0) / c0 * sqrt(2) * gd
let ktc_cv_uv = 1e6 * kt_cv * cv / cf
let ktc_cf_uv = 1e6 * kt_cf * (cv + ct + cf) / cf
print ota1_uv ota2_uv hold_uv ktc_sum_uv ktc_cv_uv ktc_cf_uv
print vn_m3 vn_m3b vn_rstf vn_hold
.endc
.end
