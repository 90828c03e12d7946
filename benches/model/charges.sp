dogbone-cv model fits: charge of each C_B unit and of M3, the C_F reset offset, the C_V unit
.include ../../spice/intsw.spice
.include ../../spice/cbarray.spice
.include ../../spice/diffamp.spice
.param cpe=8p edge=5n cm=4p
.option rshunt=1e12
.csparam meter_f={cm}

Vdd vdda 0 {vdd}
Vg vg 0 2.0
Von von 0 {vdd}

* PHASES
* M3 opens at 1 us, unit A's bottom plates step to vg at 1.25 us and unit B's at 3.5 us,
* as in a conversion of the wide range followed by the second unit of the narrow one
Vrst rst 0 pwl(0 {vdd} 1u {vdd} {1u + edge} 0)
Vrstb rstb 0 pwl(0 0 1u 0 {1u + edge} {vdd})
Vcba cba 0 pwl(0 0 1.25u 0 {1.25u + edge} {vdd})
Vcbab cbab 0 pwl(0 {vdd} 1.25u {vdd} {1.25u + edge} 0)
Vcbb cbb 0 pwl(0 0 3.5u 0 {3.5u + edge} {vdd})
Vcbbb cbbb 0 pwl(0 {vdd} 3.5u {vdd} {3.5u + edge} 0)

* CHARGE METER
* An ideal amplifier at V_G with the 4 pF of C0 as its feedback capacitor stands in for OTA 1,
* so the output steps by the charge that reaches the summing node over C0. Integrating a current
* instead read C_B 0.4% low at these edges. M3's step is read only to keep it out of unit A's charge:
* the meter holds both ends of M3, so it splits M3's channel unlike OTA 1 and the model takes M3's
* charge from reset.sp.
Emeter vs 0 vg sum 1e6
Cm sum vs {cm}
Xsw vdda 0 e1 e2 sum vs rst rstb von 0 0 von intsw
Xcb vdda 0 sum vg cba cbab cbb cbbb cbarray
Cpe1 e1 0 {cpe}
Cpe2 e2 0 {cpe}

* DIFFERENCE AMPLIFIER UNIT
* one 0.5 pF unit of C_V, C_F and C_T stepped by 1 V into a second meter
Emeter2 out2 0 vg sum2 1e6
Cm2 sum2 out2 {cm}
Rm2 sum2 out2 10G
Xcu sum2 cub cap_cmim w=18.2u l=18.2u
Vcub cub 0 pwl(0 0 1u 0 {1u + edge} 1)

* C_F RESET OFFSET
* C_V tracks a fixed vs, C_T sits on vor, and rstf opens at 1 us. The step of vd is the output
* offset that the reset leaves.
Xbias vdda 0 0 ibn1 ibn2 bias
XMd1 ibn1 ibn1 0 0 sg13_hv_nmos w=4u l=2u ; OTA 1's mirror diode
Vor vor 0 1.4
Vsd vsd 0 1.7
Cvd vd 0 5p ; the next stage, as in the whole-circuit benches
Xd vdda 0 vsd vor vor vd von 0 rst rstb 0 von 0 ibn2 diffamp
Cload vd 0 5p

.save v(vs) v(out2) v(vd)
.control
* The step is held to 2 ns and vd carries its 5 pF, because without them the extracted difference
* amplifier stalled the solver (timestep too small) at 49 ns at tt and as rstf opened at fast.
tran 1n 6u 0 2n
print meter_f
meas tran vs_reset_v find v(vs) at=0.9u
meas tran vs_m3_v find v(vs) at=1.2u
meas tran vs_unit_a_v find v(vs) at=3.4u
meas tran vs_unit_b_v find v(vs) at=5.9u
meas tran unit_before_v find v(out2) at=0.9u
meas tran unit_after_v find v(out2) at=2.9u
meas tran vd_before_v find v(vd) at=0.9u
meas tran vd_after_v find v(vd) at=4.5u
.endc
.end
