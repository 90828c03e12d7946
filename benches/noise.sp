dogbone-cv output noise, narrow range: .noise of each frozen phase plus sampled kT/C
.option method=gear reltol=1e-4 chgtol=1e-16

* NARROW RANGE AT ZERO DISPLACEMENT
* C_B is both units, each electrode and ecom carry 8 pF, and G_D = 1.5.
.param cb=1.48p c0=4p cpe=8p cpcom=8p cv=3p cf=2p ct=1p cload=5p gd=1.5
.csparam cb={cb} c0={c0} cpe={cpe} cv={cv} cf={cf} ct={ct} gd={gd}

Vdd vdda 0 {vdd}

* OTA 1 IN RESET
* M3 closed, so the summing node follows vs through about 2 kOhm
Vg1 vg1 0 dc 2.0 ac 1
Ib1 vdda ib1 5u
X1 vdda 0 vg1 sum1 vs1 ib1 0 ota
Rsw1 vs1 sum1 2k
Csum1 sum1 0 {cb + cpe}
Cvs1 vs1 0 {cpcom + cpe + c0 + cv}

* OTA 2 IN RESET
* rstf closed, C_V and C_T hang on the summing node
Vor2 vor2 0 dc 1.4 ac 1
Ib2 vdda ib2 3u
X2 vdda 0 vor2 sumd2 vd2 ib2 0 ota
Rsw2 vd2 sumd2 4k
Csumd2 sumd2 0 {cv + ct}
Cvd2 vd2 0 {cload}

* OTA 2 IN HOLD
* the output as the next stage sees it while valid is high
Vor3 vor3 0 dc 1.4 ac 1
Ib3 vdda ib3 3u
X3 vdda 0 vor3 sumd3 vd3 ib3 0 ota
Cf3 sumd3 vd3 {cf}
Rf3 sumd3 vd3 10G
Csumd3 sumd3 0 {cv + ct}
Cvd3 vd3 0 {cload}

* SAMPLED KT/C
* An RC of each sampled capacitor integrates to exactly kT/C at the corner temperature.
Vk 0 k0 dc 0 ac 1
Rk1 k0 k1 1k
Ck1 k1 0 {cb + cpe}
Rk2 k0 k2 1k
Ck2 k2 0 {cv}
Rk3 k0 k3 1k
Ck3 k3 0 {cv + ct + cf}

.control
noise v(sum1) Vg1 dec 20 1 10G
noise v(sumd2) Vor2 dec 20 1 10G
noise v(vd3) Vor3 dec 20 1 10G
noise v(k1) Vk dec 20 1 10G
noise v(k2) Vk dec 20 1 10G
noise v(k3) Vk dec 20 1 10G

* INTEGRATED NOISE
* each noise run adds a spectrum plot and an integrated plot, in order
let vn_sum = noise2.onoise_total
let vn_sumd = noise4.onoise_total
let vn_hold = noise6.onoise_total
let kt_sum = noise8.onoise_total
let kt_cv = noise10.onoise_total
let kt_cf = noise12.onoise_total

* REFERRED TO THE OUTPUT
* Summing-node charge frozen at each M3 opening lands on C0, once for C1 and once for C2.
let ota1_uv = 1e6 * vn_sum * (cb + cpe) / c0 * sqrt(2) * gd
let ota2_uv = 1e6 * vn_sumd * (cv + ct + cf) / cf
let hold_uv = 1e6 * vn_hold
let ktc_sum_uv = 1e6 * kt_sum * (cb + cpe) / c0 * sqrt(2) * gd
let ktc_cv_uv = 1e6 * kt_cv * cv / cf
let ktc_cf_uv = 1e6 * kt_cf * (cv + ct + cf) / cf
let noise_uv = sqrt(ota1_uv^2 + ota2_uv^2 + hold_uv^2 + ktc_sum_uv^2 + ktc_cv_uv^2 + ktc_cf_uv^2)
print noise_uv ota1_uv ota2_uv hold_uv ktc_sum_uv ktc_cv_uv ktc_cf_uv
.endc
.end
