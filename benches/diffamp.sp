diffamp settling: V_D after the largest V_S step, at the read instant and after a long hold
* The settling error is |V_D at the read - V_D at the end of a 20 us hold|, so it leaves out the
* static gain error of the extracted capacitors. At 125 C the held V_D droops by a few uV/us, which
* the figure includes. The gain is the settled V_D step over the V_S step.
.include ../spice/bias.spice

* LEVELS
* V_S1 and V_S2 at x = 0.9 in the wide range with the MIM at 1.1x (k = 0.407 V), the largest
* step the front end gives, used at every corner. V_D then steps by about 1.1 V from V_OR.
.param vg=2.0 k=0.407 x=0.9
.param vs1={vg - k*(1 - x)} vs2={vg - k*(1 + x)}

* TIMING
* T = 500 ns. The C_F reset opens T/2 before the C_V input, vs moves while the input is open, the
* difference phase closes the input and switches C_T to voc 8T later, and V_D is read 20 ns before
* valid falls, 5T + 3T into the difference phase.
.param period=500n edge=3n
.param t_rstf=3u t_smp={t_rstf + period/2} t_step={t_smp + period} t_diff={t_smp + 8*period}
.param t_read={t_diff + 8*period - 20n} t_hold={t_diff + 20u}

* SUPPLY AND BIAS
Vdd vdda 0 {vdd}
Vpd pd 0 0
Xbias vdda 0 pd ibn1 ibn2 bias
XMd1 ibn1 ibn1 0 0 sg13_hv_nmos w=4u l=2u ; OTA 1's mirror diode

* REFERENCES
* each reference reaches the macro through 1 kOhm with 20 pF, as its buffer would present it
Vor_src vor_src 0 1.4
Ror vor_src vor 1k
Cor vor 0 20p
Voc_src voc_src 0 1.4
Roc voc_src voc 1k
Coc voc 0 20p

* INPUT
Vs vs 0 pwl(0 {vs1} {t_step} {vs1} {t_step + 5n} {vs2})

* PHASES
Vrstf rstf 0 pwl(0 {vdd} {t_rstf} {vdd} {t_rstf + edge} 0)
Vrstfb rstfb 0 pwl(0 0 {t_rstf} 0 {t_rstf + edge} {vdd})
Vsmp smp 0 pwl(0 {vdd} {t_smp} {vdd} {t_smp + edge} 0 {t_diff} 0 {t_diff + edge} {vdd})
Vsmpb smpb 0 pwl(0 0 {t_smp} 0 {t_smp + edge} {vdd} {t_diff} {vdd} {t_diff + edge} 0)
Vtrim trim 0 pwl(0 0 {t_diff} 0 {t_diff + edge} {vdd})
Vtrimb trimb 0 pwl(0 {vdd} {t_diff} {vdd} {t_diff + edge} 0)

* DIFFERENCE AMPLIFIER AND NEXT STAGE
Xdut vdda 0 vs vor voc vd smp smpb rstf rstfb trim trimb pd ibn2 diffamp
Cload vd 0 5p

.save v(vd) v(vs)
.tran 5n {t_hold + 50n}

* FIGURES
.meas tran vd_start find v(vd) at={t_diff - 10n}
.meas tran vd_read find v(vd) at={t_read}
.meas tran vd_settled find v(vd) at={t_hold}
.meas tran settle_error_mv param='1000*abs(vd_read - vd_settled)'
.meas tran gain param='(vd_settled - vd_start)/(vs1 - vs2)'
.end
