dogbone-cv model fits: the integrator's reset residue, M3's charge and the integrate step on the conversion schedule
.include ../include/sensor.inc
.include ../../spice/bias.spice
.include ../../spice/intsw.spice
.include ../../spice/cbarray.spice
.include ../../spice/integrator.spice
.include ../../spice/lshift.spice
.param cpe=8p
.option rshunt=1e12

* SUPPLY, REFERENCE, BIAS
Vdda vdda 0 {vdd}
Vg_src vg_src 0 2.0
Rg vg_src vg 1k
Cg vg 0 20p
Xbias vdda 0 0 ibn1 ibn2 bias
XMd2 ibn2 ibn2 0 0 sg13_hv_nmos w=4u l=2u ; OTA 2's mirror diode

* PHASES
* Three conversions on the sequencer's half-cycle schedule (T = 500 ns), the first starting at 3 us
* after a reset that has settled. In the first, C_B does not step in C1 integrate, so V_S1 moves by
* M3's charge alone. The second converts at x = 0 and the third at x = 0.9. The lines reach the core
* through the macro's own level shifters and phase wiring, because the shifters' edges set how M3's
* channel splits between the summing island and vs.
Vddl vddl 0 {vddl}
Vrst rst_src 0 pwl(0u {vddl} 4u {vddl} 4.005u 0 7.25u 0 7.255u {vddl} 8.25u {vddl} 8.255u 0 15.5u 0 15.505u {vddl} 16.5u {vddl} 16.505u 0 19.75u 0 19.755u {vddl} 20.75u {vddl} 20.755u 0 28u 0 28.005u {vddl} 29u {vddl} 29.005u 0 32.25u 0 32.255u {vddl} 33.25u {vddl} 33.255u 0)
Vsel1 sel1_src 0 pwl(0u 0 3.25u 0 3.255u {vddl} 7.25u {vddl} 7.255u 0 15.75u 0 15.755u {vddl} 19.75u {vddl} 19.755u 0 28.25u 0 28.255u {vddl} 32.25u {vddl} 32.255u 0)
Vsel2 sel2_src 0 pwl(0u 0 7.5u 0 7.505u {vddl} 15.5u {vddl} 15.505u 0 20u 0 20.005u {vddl} 28u {vddl} 28.005u 0 32.5u 0 32.505u {vddl})
Vcba cba_src 0 pwl(0u 0 8.5u 0 8.505u {vddl} 15.75u {vddl} 15.755u 0 16.75u 0 16.755u {vddl} 20u {vddl} 20.005u 0 21u 0 21.005u {vddl} 28.25u {vddl} 28.255u 0 29.25u 0 29.255u {vddl} 32.5u {vddl} 32.505u 0 33.5u 0 33.505u {vddl})
Vsmp smp_src 0 pwl(0u {vddl} 7u {vddl} 7.005u 0 11u 0 11.005u {vddl} 19.5u {vddl} 19.505u 0 23.5u 0 23.505u {vddl} 32u {vddl} 32.005u 0 36u 0 36.005u {vddl})
Xlrst vdda vddl 0 rst_src rst rstb lshift
Xlsel1 vdda vddl 0 sel1_src sel1 sel1b lshift
Xlsel2 vdda vddl 0 sel2_src sel2 sel2b lshift
Xlcba vdda vddl 0 cba_src cba cbab lshift
Xlsmp vdda vddl 0 smp_src smp smpb lshift
Vcbb cbb 0 0
Vcbbb cbbb 0 {vdd}
Xw_rst rst 0 cparasitic c=20f
Xw_rstb rstb 0 cparasitic c=20f
Xw_sel1 sel1 0 cparasitic c=20f
Xw_sel1b sel1b 0 cparasitic c=20f
Xw_sel2 sel2 0 cparasitic c=20f
Xw_sel2b sel2b 0 cparasitic c=20f
Xw_cba cba 0 cparasitic c=20f
Xw_cbab cbab 0 cparasitic c=20f

* CORE
Xcore vdda 0 e1 e2 vs vg ibn1 0 rst rstb sel1 sel1b sel2 sel2b cba cbab cbb cbbb integrator

* SENSOR AND C_V
* x steps in the third conversion's C1 reset, while both sensor capacitors are shorted. C_V joins
* vs through its input switch (the difference amplifier's devices) and holds its far side at V_OR, as
* OTA 2's summing node does.
Vx vx 0 pwl(0 0 28.1u 0 28.15u 0.9)
Xsensor e1 e2 vs vx sensor cpe={cpe} cpcom=8p
XMnv cvb smp vs 0 sg13_hv_nmos w=2u l=0.6u
XMpv cvb smpb vs vdda sg13_hv_pmos w=6u l=0.5u
XCv1 sumd cvb cap_cmim w=18.2u l=18.2u
XCv2 sumd cvb cap_cmim w=18.2u l=18.2u
XCv3 sumd cvb cap_cmim w=18.2u l=18.2u
XCv4 sumd cvb cap_cmim w=18.2u l=18.2u
XCv5 sumd cvb cap_cmim w=18.2u l=18.2u
XCv6 sumd cvb cap_cmim w=18.2u l=18.2u
Vsumd sumd 0 1.4

.save v(vs) v(xcore.sum)
.control
tran 10n 40.3u

* SETTLED RESET
meas tran vs_reset_v find v(vs) at=2.99u

* M3 ALONE
* M3 opens at 4 us and C_B stays at vss until 7.5 us
meas tran vs_open_a_v find v(vs) at=3.99u
meas tran vs_end_a_v find v(vs) at=6.74u

* RESIDUE AT EACH M3 OPENING AND THE SAMPLED OUTPUTS, x = 0 THEN x = 0.9
* 10 ns before M3 opens, 10 ns before the C_F reset would sample V_S1, and 30 ns before V_D is read
meas tran sum_open1_0_v find v(xcore.sum) at=16.49u
meas tran vs_open1_0_v find v(vs) at=16.49u
meas tran vs1_0_v find v(vs) at=19.24u
meas tran sum_open2_0_v find v(xcore.sum) at=20.74u
meas tran vs_open2_0_v find v(vs) at=20.74u
meas tran vs2_0_v find v(vs) at=27.47u
meas tran sum_open1_9_v find v(xcore.sum) at=28.99u
meas tran vs_open1_9_v find v(vs) at=28.99u
meas tran vs1_9_v find v(vs) at=31.74u
meas tran sum_open2_9_v find v(xcore.sum) at=33.24u
meas tran vs_open2_9_v find v(vs) at=33.24u
meas tran vs2_9_v find v(vs) at=39.97u

* INTEGRATE STEP
* V_S2 at x = 0 and x = 0.9, 0.2, 0.3, 0.5 and 1 us after C_B steps (21 us and 33.5 us), before the
* C_V input closes 2.5 us after the step
meas tran vs2_0_200n_v find v(vs) at=21.2u
meas tran vs2_0_300n_v find v(vs) at=21.3u
meas tran vs2_0_500n_v find v(vs) at=21.5u
meas tran vs2_0_1000n_v find v(vs) at=22u
meas tran vs2_9_200n_v find v(vs) at=33.7u
meas tran vs2_9_300n_v find v(vs) at=33.8u
meas tran vs2_9_500n_v find v(vs) at=34u
meas tran vs2_9_1000n_v find v(vs) at=34.5u
.endc
.end
