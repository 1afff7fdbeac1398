* Conversion control in d_cosim

.subckt fractia_ctrl clk rst_n comp dark0 dark1 dark2 dark3 dark4 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 rst samp hold track ramp_go dark_on dark_reset code0 code1 code2 code3 code4 code5 code6 code7 row0 row1 row2 row3 valid vddc vssd

* Sense inputs at the switched rail's mid level
abridge_in [dark4 dark3 dark2 dark1 dark0 comp rst_n clk] [d_dark4 d_dark3 d_dark2 d_dark1 d_dark0 d_comp d_rst_n d_clk] ctrl_in

* Run the compiled RTL
* d_cosim lists a vector's bits most significant first.
alogic [d_dark4 d_dark3 d_dark2 d_dark1 d_dark0 d_comp d_rst_n d_clk] [d_dark_reset d_dark_on d_valid d_row3 d_row2 d_row1 d_row0 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_ramp_go d_track d_hold d_samp d_rst d_sel_enable d_sel_index3 d_sel_index2 d_sel_index1 d_sel_index0] ctrl_logic

* Decode the row select
adecode0 [d_sel_enable ~d_sel_index3 ~d_sel_index2 ~d_sel_index1 ~d_sel_index0] d_sel0 ctrl_decode
adecode1 [d_sel_enable ~d_sel_index3 ~d_sel_index2 ~d_sel_index1 d_sel_index0] d_sel1 ctrl_decode
adecode2 [d_sel_enable ~d_sel_index3 ~d_sel_index2 d_sel_index1 ~d_sel_index0] d_sel2 ctrl_decode
adecode3 [d_sel_enable ~d_sel_index3 ~d_sel_index2 d_sel_index1 d_sel_index0] d_sel3 ctrl_decode
adecode4 [d_sel_enable ~d_sel_index3 d_sel_index2 ~d_sel_index1 ~d_sel_index0] d_sel4 ctrl_decode
adecode5 [d_sel_enable ~d_sel_index3 d_sel_index2 ~d_sel_index1 d_sel_index0] d_sel5 ctrl_decode
adecode6 [d_sel_enable ~d_sel_index3 d_sel_index2 d_sel_index1 ~d_sel_index0] d_sel6 ctrl_decode
adecode7 [d_sel_enable ~d_sel_index3 d_sel_index2 d_sel_index1 d_sel_index0] d_sel7 ctrl_decode
adecode8 [d_sel_enable d_sel_index3 ~d_sel_index2 ~d_sel_index1 ~d_sel_index0] d_sel8 ctrl_decode
adecode9 [d_sel_enable d_sel_index3 ~d_sel_index2 ~d_sel_index1 d_sel_index0] d_sel9 ctrl_decode
adecode10 [d_sel_enable d_sel_index3 ~d_sel_index2 d_sel_index1 ~d_sel_index0] d_sel10 ctrl_decode
adecode11 [d_sel_enable d_sel_index3 ~d_sel_index2 d_sel_index1 d_sel_index0] d_sel11 ctrl_decode
adecode12 [d_sel_enable d_sel_index3 d_sel_index2 ~d_sel_index1 ~d_sel_index0] d_sel12 ctrl_decode
adecode13 [d_sel_enable d_sel_index3 d_sel_index2 ~d_sel_index1 d_sel_index0] d_sel13 ctrl_decode
adecode14 [d_sel_enable d_sel_index3 d_sel_index2 d_sel_index1 ~d_sel_index0] d_sel14 ctrl_decode
adecode15 [d_sel_enable d_sel_index3 d_sel_index2 d_sel_index1 d_sel_index0] d_sel15 ctrl_decode

* Drive kit buffers on the switched rail
abridge_out [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_sel7 d_sel8 d_sel9 d_sel10 d_sel11 d_sel12 d_sel13 d_sel14 d_sel15 d_rst d_samp d_hold d_track d_ramp_go d_dark_on d_dark_reset d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_row0 d_row1 d_row2 d_row3 d_valid] [a_sel0 a_sel1 a_sel2 a_sel3 a_sel4 a_sel5 a_sel6 a_sel7 a_sel8 a_sel9 a_sel10 a_sel11 a_sel12 a_sel13 a_sel14 a_sel15 a_rst a_samp a_hold a_track a_ramp_go a_dark_on a_dark_reset a_code0 a_code1 a_code2 a_code3 a_code4 a_code5 a_code6 a_code7 a_row0 a_row1 a_row2 a_row3 a_valid] ctrl_out
xbuf_sel0 sel0 a_sel0 vddc vssd sg13g2_buf_1
xbuf_sel1 sel1 a_sel1 vddc vssd sg13g2_buf_1
xbuf_sel2 sel2 a_sel2 vddc vssd sg13g2_buf_1
xbuf_sel3 sel3 a_sel3 vddc vssd sg13g2_buf_1
xbuf_sel4 sel4 a_sel4 vddc vssd sg13g2_buf_1
xbuf_sel5 sel5 a_sel5 vddc vssd sg13g2_buf_1
xbuf_sel6 sel6 a_sel6 vddc vssd sg13g2_buf_1
xbuf_sel7 sel7 a_sel7 vddc vssd sg13g2_buf_1
xbuf_sel8 sel8 a_sel8 vddc vssd sg13g2_buf_1
xbuf_sel9 sel9 a_sel9 vddc vssd sg13g2_buf_1
xbuf_sel10 sel10 a_sel10 vddc vssd sg13g2_buf_1
xbuf_sel11 sel11 a_sel11 vddc vssd sg13g2_buf_1
xbuf_sel12 sel12 a_sel12 vddc vssd sg13g2_buf_1
xbuf_sel13 sel13 a_sel13 vddc vssd sg13g2_buf_1
xbuf_sel14 sel14 a_sel14 vddc vssd sg13g2_buf_1
xbuf_sel15 sel15 a_sel15 vddc vssd sg13g2_buf_1
xbuf_rst rst a_rst vddc vssd sg13g2_buf_1
xbuf_samp samp a_samp vddc vssd sg13g2_buf_1
xbuf_hold hold a_hold vddc vssd sg13g2_buf_1
xbuf_track track a_track vddc vssd sg13g2_buf_1
xbuf_ramp_go ramp_go a_ramp_go vddc vssd sg13g2_buf_1
xbuf_dark_on dark_on a_dark_on vddc vssd sg13g2_buf_1
xbuf_dark_reset dark_reset a_dark_reset vddc vssd sg13g2_buf_1
xbuf_code0 code0 a_code0 vddc vssd sg13g2_buf_1
xbuf_code1 code1 a_code1 vddc vssd sg13g2_buf_1
xbuf_code2 code2 a_code2 vddc vssd sg13g2_buf_1
xbuf_code3 code3 a_code3 vddc vssd sg13g2_buf_1
xbuf_code4 code4 a_code4 vddc vssd sg13g2_buf_1
xbuf_code5 code5 a_code5 vddc vssd sg13g2_buf_1
xbuf_code6 code6 a_code6 vddc vssd sg13g2_buf_1
xbuf_code7 code7 a_code7 vddc vssd sg13g2_buf_1
xbuf_row0 row0 a_row0 vddc vssd sg13g2_buf_1
xbuf_row1 row1 a_row1 vddc vssd sg13g2_buf_1
xbuf_row2 row2 a_row2 vddc vssd sg13g2_buf_1
xbuf_row3 row3 a_row3 vddc vssd sg13g2_buf_1
xbuf_valid valid a_valid vddc vssd sg13g2_buf_1

.model ctrl_in adc_bridge in_low={0.4*vddd} in_high={0.6*vddd} rise_delay=10p fall_delay=10p
.model ctrl_logic d_cosim simulation="$ROOT/build/cosim/fractia_cosim.so"
.model ctrl_decode d_and rise_delay=10p fall_delay=10p
.model ctrl_out dac_bridge out_low=0 out_high={vddd} t_rise=0.3n t_fall=0.3n
.ends fractia_ctrl
