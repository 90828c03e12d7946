* The deck gives the sources en_src, range_src and vx, and may change cpe, cpcom and voc.
.param cpe=8p cpcom=8p voc=1.4 duty=0.5
.include ../../spice/integrator.spice
.include ../../spice/diffamp.spice
.include ../../spice/dogbone.spice
.include sequencer.inc
.include sensor.inc

* OPERATING POINT
* 1 TOhm from every node to ground gives the switched-capacitor nodes a DC path, so the operating
* point converges in the power-down state instead of falling back to a transient one (100 TOhm was
* not enough under mismatch). A held node at 2 V moves by about 1 uV in a hold.
.option rshunt=1e12

* Every logic line is 0 V before the first event, so M3 and the C_F reset are open in the operating
* point and both summing nodes float. They start at 0 V, where the power-down clamps hold them once
* the sequencer is reset, because at ff and 125 C the solve otherwise falls back to a transient one.
* The names are those of the extracted macro, in which a block's net x1/n is x1_n.
.nodeset v(xdut.xint_sum)=0 v(xdut.xdiff_sumd)=0

* SUPPLIES
Vdda vdda 0 {vdd}
Vddl vddl 0 {vddl}

* REFERENCES
* each reference reaches the macro through 1 kOhm with 20 pF, as its buffer would present it
Vg_src vg_src 0 2.0
Rg vg_src vg 1k
Cg vg 0 20p
Vor_src vor_src 0 1.4
Ror vor_src vor 1k
Cor vor 0 20p
Voc_src voc_src 0 {voc}
Roc voc_src voc 1k
Coc voc 0 20p

* CLOCK, RESET, ENABLE, RANGE
* 2 MHz with 5 ns edges through 1 kOhm into a gate load, high for duty of the period at half swing
Vclk clk_src 0 pulse(0 {vddl} 0 5n 5n {duty*500n - 5n} 500n)
Rclk clk_src clk 1k
Cclk clk 0 20f
Vrstn rstn_src 0 pwl(0 0 0.8u 0 0.805u {vddl})
Rrstn rstn_src rst_n 1k
Crstn rst_n 0 20f
Ren en_src en 1k
Cen en 0 20f
Rrange range_src range 1k
Crange range 0 20f

* SEQUENCER
Xseq vddl 0 clk rst_n en range pd_l rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l valid busy sequencer_io
Cvalid valid 0 20f
Cpd pd_l 0 20f
Cbusy busy 0 20f

* ANALOG TOP
Xdut vdda vddl 0 e1 e2 ecom vg vor voc vd busy rst_l sel1_l sel2_l cba_l cbb_l rstf_l smp_l trim_l dogbone

* SENSOR AND NEXT STAGE
Xsensor e1 e2 ecom vx sensor cpe={cpe} cpcom={cpcom}
Cload vd 0 5p
