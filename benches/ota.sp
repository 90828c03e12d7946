ota phase margin in its worst feedback configurations, loops broken outside the cell
* The loops are those of the loop bench: each is broken at the OTA's inn gate, where 1 GH closes it
* at DC and 1 F injects the test signal, so the loop gain is -v(sum)/v(inn).
.include ../spice/bias.spice
.include ../spice/intsw.spice
.include ../spice/cbarray.spice
.include include/sensor.inc
.include include/loops.inc

Vdd vdda 0 {vdd}
Vg vg 0 2.0
Vor vor 0 1.4
Va inj 0 dc 0 ac 1

* LOOPS
.param x=0 reset=1 second=0 cpe=8p
X1 vdda vg inj ota1loop x={x} reset={reset} second={second} cpe={cpe} cpcom=16p
X2 vdda vor inj ota2loop reset=0
.nodeset v(x1.vs)=2.0 v(x1.sum)=2.0 v(x1.inn)=2.0 v(x1.e1)=2.0 v(x1.e2)=2.0
+ v(x1.xota.o1)=2.7 v(x1.xota.cz)=2.7 v(x1.xota.d1)=2.35 v(x1.xota.tail)=0.95
+ v(x2.vd)=1.4 v(x2.sum)=1.4 v(x2.inn)=1.4 v(x2.xota.o1)=2.7 v(x2.xota.cz)=2.7 v(x2.xota.d1)=2.45 v(x2.xota.tail)=0.5

.control
save x1.sum x1.inn x2.sum x2.inn
set worst = 1000

* CONFIGURATIONS
* OTA 1's reset loop at x = 0, where M3's resistance into the island sets the margin at tt and slow,
* and its V_S2 loop at x = 0.9 with 16 pF on each electrode, the least margin at fast. OTA 2 is in
* its difference loop in both runs.
set names = ( reset_x0 settle_s2_16p )
set xs = ( 0 0.9 )
set resets = ( 1 0 )
set seconds = ( 0 1 )
set cpes = ( 8p 16p )

let run = 1
while run <= 2
  set index = "$&run"
  alterparam x = $xs[$index]
  alterparam reset = $resets[$index]
  alterparam second = $seconds[$index]
  alterparam cpe = $cpes[$index]
  reset
  op
  ac dec 20 1 1g
  foreach loop 1 2
    if $loop = 1
      set name = $names[$index]
      let gain = -v(x1.sum)/v(x1.inn)
    else
      set name = diff
      let gain = -v(x2.sum)/v(x2.inn)
    end
    let magnitude = db(gain)
    let phase = 180 + cph(gain)*180/pi
    meas ac fc when magnitude=0 fall=1
    meas ac pm find phase at=fc
    let fc_mhz = fc*1e-6
    echo "pm_$name = $&pm"
    echo "crossover_mhz_$name = $&fc_mhz"
    let low = min(pm, $worst)
    set worst = "$&low"
  end
  let run = run + 1
end

* FIGURES
let phase_margin_deg = $worst
print phase_margin_deg
.endc
.end
