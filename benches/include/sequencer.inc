.subckt sequencer_io vddl vss clk rst_n en range pd rst sel1 sel2 cba cbb rstf smp trim valid busy

* INPUT BRIDGES
* The bridges are referred to node 0, not vss, so the benches must hold vss at 0 V.
ainputs [clk rst_n en range] [clk_d rst_n_d en_d range_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vddl/2} in_high={vddl/2} rise_delay=1n fall_delay=1n)

* SEQUENCER RTL
acore [clk_d rst_n_d en_d range_d]
+ [pd_d rst_d sel1_d sel2_d cba_d cbb_d rstf_d smp_d trim_d valid_d busy_d] sequencer_rtl
.model sequencer_rtl d_cosim(simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=0.1n)

* OUTPUT BRIDGES
aoutputs [pd_d rst_d sel1_d sel2_d cba_d cbb_d rstf_d smp_d trim_d valid_d busy_d]
+ [pd_a rst_a sel1_a sel2_a cba_a cbb_a rstf_a smp_a trim_a valid_a busy_a] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=1n t_fall=1n)

* OUTPUT BUFFERS
xpd pd pd_a vddl vss sg13g2_buf_1
xrst rst rst_a vddl vss sg13g2_buf_1
xsel1 sel1 sel1_a vddl vss sg13g2_buf_1
xsel2 sel2 sel2_a vddl vss sg13g2_buf_1
xcba cba cba_a vddl vss sg13g2_buf_1
xcbb cbb cbb_a vddl vss sg13g2_buf_1
xrstf rstf rstf_a vddl vss sg13g2_buf_1
xsmp smp smp_a vddl vss sg13g2_buf_1
xtrim trim trim_a vddl vss sg13g2_buf_1
xvalid valid valid_a vddl vss sg13g2_buf_1
xbusy busy busy_a vddl vss sg13g2_buf_1

.ends sequencer_io
