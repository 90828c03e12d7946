Sequencer co-simulation check

.include $ROOT/benches/include/sequencer.inc

* SUPPLY AND INPUTS
vddl vddl 0 {vddl}
vclk clk_src 0 pulse(0 {vddl} 0 5n 5n 245n 500n)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 1u 0 1.005u {vddl})
rrst rst_src rst_n 1k
ven en_src 0 pwl(0 0 2.13u 0 2.135u {vddl} 3.13u {vddl} 3.135u 0)
ren en_src en 1k
vrange range_src 0 0
rrange range_src range 1k

xseq vddl 0 clk rst_n en range pd rst sel1 sel2 cba cbb rstf smp trim valid busy sequencer_io

* OUTPUT LOADS
cpd pd 0 50f
crst rst 0 50f
csel1 sel1 0 50f
csel2 sel2 0 50f
ccba cba 0 50f
ccbb cbb 0 50f
crstf rstf 0 50f
csmp smp 0 50f
ctrim trim 0 50f
cvalid valid 0 50f
cbusy busy 0 50f

.csparam threshold={vddl/2}

.control
save v(en) v(valid) v(busy)
tran 5n 30u
meas tran en_rise when v(en)=$&threshold rise=1
meas tran valid_rise when v(valid)=$&threshold rise=1
meas tran valid_fall when v(valid)=$&threshold fall=1
let busy_final = v(busy)[length(v(busy)) - 1] gt threshold
let en_to_valid_us = (valid_rise - en_rise) * 1e6
let en_to_read_us = (valid_fall - en_rise) * 1e6
echo "busy_final = $&busy_final"
echo "en_to_valid_us = $&en_to_valid_us"
echo "en_to_read_us = $&en_to_read_us"

* valid pulses, counted on a uniform grid
linearize v(valid)
let level = v(valid) gt threshold
let index = 1
let conversions = 0
while index < length(level)
  if level[index] > level[index - 1]
    let conversions = conversions + 1
  end
  let index = index + 1
end

echo "conversions = $&conversions"
.endc

.end
