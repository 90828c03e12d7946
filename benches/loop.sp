ota loop gain in each feedback configuration, through the real switches and the bias block
* Each loop is broken at the OTA's inn gate: 1 GH closes it at DC and 1 F injects the test signal,
* so the loop gain is -v(sum)/v(inn). Capacitive loops get 100 MOhm across them (a pole near 40 Hz) for the operating point.
.include ../spice/intsw.spice
.include ../spice/cbarray.spice
.include include/sensor.inc
.include include/loops.inc

Vdd vdda 0 {vdd}
Vg vg 0 2.0
Vor vor 0 1.4
Va inj 0 dc 0 ac 1

* LOOPS
* One OTA 1 loop and one OTA 2 loop at a time, set by alterparam, because the operating point of
* all of them together does not converge.
.param x=0 reset=1 narrow=0 second=0 cpe=8p cpcom=16p reset2=0
X1 vdda vg inj ota1loop x={x} reset={reset} narrow={narrow} second={second} cpe={cpe} cpcom={cpcom}
X2 vdda vor inj ota2loop reset={reset2}
* The operating point of the integrate loops has no DC path but the OTA itself, and the solver's own start
* fails in some runs (OTA 1's integrate at x = 0.9 at fs, -40 C, 3.6 V with the lower-noise OTA); its fallback,
* a transient start, is held open by the 1 GH break and leaves OTA 1 railed. These starting values are the
* loops' working points at tt, released once the solve begins.
.nodeset v(x1.vs)=2.0 v(x1.sum)=2.0 v(x1.inn)=2.0 v(x1.e1)=2.0 v(x1.e2)=2.0
+ v(x1.xota.o1)=2.7 v(x1.xota.cz)=2.7 v(x1.xota.d1)=2.35 v(x1.xota.tail)=0.95
+ v(x2.vd)=1.4 v(x2.sum)=1.4 v(x2.inn)=1.4 v(x2.xota.o1)=2.7 v(x2.xota.cz)=2.7 v(x2.xota.d1)=2.45 v(x2.xota.tail)=0.5

.control
save x1.sum x1.inn x2.sum x2.inn
set worst = 1000

* CONFIGURATIONS
* OTA 2 is in its reset loop in the second run and in the difference loop in the others. The last
* four are the loops that the sampled outputs settle in, with 16 pF on ecom: C1 at x = 0 for V_S1
* and C2 at x = 0.9 for V_S2, with the specification's 8 pF on each electrode for the rows, then
* with 16 pF on each electrode, printed only.
set names = ( reset_x0 reset_x09 reset_light integrate_x0 integrate_x09 integrate_narrow_x0 integrate_narrow_x09 settle_s1 settle_s2 settle_s1_16p settle_s2_16p )
set xs = ( 0 0.9 0 0 0.9 0 0.9 0 0.9 0 0.9 )
set resets = ( 1 1 1 0 0 0 0 0 0 0 0 )
set narrows = ( 0 0 0 0 0 1 1 0 0 0 0 )
set seconds = ( 0 0 0 0 0 0 0 0 1 0 1 )
set cpes = ( 8p 8p 8p 8p 8p 8p 8p 8p 8p 16p 16p )
set cpcoms = ( 16p 16p 0 16p 16p 16p 16p 16p 16p 16p 16p )
set resets2 = ( 0 1 0 0 0 0 0 0 0 0 0 )
set names2 = ( diff diff_reset diff diff diff diff diff diff diff diff diff )

let run = 1
while run <= 11
  set index = "$&run"
  alterparam x = $xs[$index]
  alterparam reset = $resets[$index]
  alterparam narrow = $narrows[$index]
  alterparam second = $seconds[$index]
  alterparam cpe = $cpes[$index]
  alterparam cpcom = $cpcoms[$index]
  alterparam reset2 = $resets2[$index]
  reset
  op
  ac dec 20 1 1g
  let t1 = -v(x1.sum)/v(x1.inn)
  let t2 = -v(x2.sum)/v(x2.inn)
  foreach loop 1 2
    if $loop = 1
      set name = $names[$index]
    else
      set name = $names2[$index]
    end
    let gain = t$loop
    let magnitude = db(gain)
    let phase = 180 + cph(gain)*180/pi
    * The first fall through 0 dB is the crossover. An extracted OTA's loop gain comes back over
    * 0 dB between about 150 and 850 MHz, and its last fall lies there.
    meas ac fc when magnitude=0 fall=1
    meas ac pm find phase at=fc

    * CLOSED-LOOP POLE
    * The nulling resistor's zero lifts the crossover above the closed-loop pole that a step settles
    * with, by 7 to 28% in integrate. The settling error follows 1/(1 + T), whose phase falls
    * from 90 to 45 degrees at that pole.
    let error = 1/(1 + gain)
    let error_phase = cph(error)*180/pi
    meas ac fp when error_phase=45 fall=1
    let fc_mhz = fc*1e-6
    let fp_mhz = fp*1e-6
    strcmp other $name settle_s1
    if $other = 0
      set settling1 = "$&fp_mhz"
    end
    strcmp other $name settle_s2
    if $other = 0
      set settling2 = "$&fp_mhz"
    end
    strcmp other $name diff
    if $other = 0
      set difference = "$&fp_mhz"
    end
    echo "pm_$name = $&pm"
    echo "crossover_mhz_$name = $&fc_mhz"
    echo "pole_mhz_$name = $&fp_mhz"
    let low = min(pm, $worst)
    set worst = "$&low"
  end
  let run = run + 1
end

* FIGURES
* Each bandwidth is the closed-loop pole of its loop, so the settling time constant is 1/(2 pi f).
let phase_margin_deg = $worst
let integrate_bandwidth_mhz = $settling1
let integrate2_bandwidth_mhz = $settling2
let difference_bandwidth_mhz = $difference
print phase_margin_deg integrate_bandwidth_mhz integrate2_bandwidth_mhz difference_bandwidth_mhz
.endc
.end
