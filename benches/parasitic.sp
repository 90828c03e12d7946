dogbone-cv common-electrode parasitic: 16 pF joins ecom between the second and third conversions
.include include/frontend.inc
.option method=gear reltol=1e-4 chgtol=1e-16
.param cpcom=0

* STIMULUS
Ven en_src 0 pwl(0 0 2.1u 0 2.105u {vddl})
Vrange range_src 0 0
Vx vx 0 0.5

* PARASITIC STEP
* The 16 pF is charged to V_G first and joins in the C1 reset, when OTA 1 holds ecom there,
* so the step itself dumps almost no charge on ecom.
Vpre pre 0 2.0
Vcharge charge 0 pwl(0 0 34.8u 0 34.85u 1 34.9u 1 34.95u 0)
Vstep step 0 pwl(0 0 34.95u 0 35.0u 2)
Spre cpx pre charge 0 precharge
Sjoin ecom cpx step 0 join
Cstep cpx 0 16p
.model precharge sw(vt=0.5 vh=0.1 ron=100 roff=1e12)
.model join sw(vt=1 vh=0.1 ron=100 roff=1e12)

.save v(vd) v(valid) v(vx) v(en) v(step)
.control
tran 10n 47.5u
write parasitic.raw v(vd) v(valid) v(vx) v(en) v(step)
.endc
.end
