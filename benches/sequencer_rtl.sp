* Sequencer RTL under d_cosim behind kit output buffers
.subckt sequencer_core clk rst_n start ip_pos cmp_low cmp_mid cmp_high
+ rect_off rst_p gnd_n mid_rst sample bias_en strobe_lm strobe_h select_over
+ code0 code1 over_d valid_d load_code load_valid vdd_logic vss

* clock pin and wire load
* The RTL view has no clock tree. A kit clock buffer here cost four times the CPU time of the idle
* sequence and changes no figure of the arbiter; the routed view keeps its own clock tree.
XCpin_clk clk vss cparasitic c=5f

* inputs to digital
Ainputs [clk rst_n start ip_pos cmp_low cmp_mid cmp_high]
+ [d_clk d_rst_n d_start d_ip_pos d_cmp_low d_cmp_mid d_cmp_high] sequencer_adc
.model sequencer_adc adc_bridge in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=1n fall_delay=1n

* RTL, compiled by make cosim
Asequencer [d_clk d_rst_n d_start d_ip_pos d_cmp_low d_cmp_mid d_cmp_high]
+ [d_rect_off d_rst_p d_gnd_n d_mid_rst d_sample d_bias_en d_strobe_lm d_strobe_h d_select_over
+ d_code0 d_code1 d_over_d d_valid_d d_load_code d_load_valid] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"]

* digital to the buffer inputs
Aoutputs [d_rect_off d_rst_p d_gnd_n d_mid_rst d_sample d_bias_en d_strobe_lm d_strobe_h
+ d_select_over d_code0 d_code1 d_over_d d_valid_d d_load_code d_load_valid]
+ [rect_off_core rst_p_core gnd_n_core mid_rst_core sample_core bias_en_core strobe_lm_core
+ strobe_h_core select_over_core code0_core code1_core over_d_core valid_d_core load_code_core
+ load_valid_core] sequencer_dac
.model sequencer_dac dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=2n t_fall=2n

* output buffers, as flow/port_buffers.tcl sizes them in the routed view
Xbuffer_rect_off rect_off rect_off_core vdd_logic vss sg13g2_buf_2
Xbuffer_rst_p rst_p rst_p_core vdd_logic vss sg13g2_buf_4
Xbuffer_gnd_n gnd_n gnd_n_core vdd_logic vss sg13g2_buf_4
Xbuffer_mid_rst mid_rst mid_rst_core vdd_logic vss sg13g2_buf_2
Xbuffer_sample sample sample_core vdd_logic vss sg13g2_buf_2
Xbuffer_bias_en bias_en bias_en_core vdd_logic vss sg13g2_buf_2
Xbuffer_strobe_lm strobe_lm strobe_lm_core vdd_logic vss sg13g2_buf_2
Xbuffer_strobe_h strobe_h strobe_h_core vdd_logic vss sg13g2_buf_2
Xbuffer_select_over select_over select_over_core vdd_logic vss sg13g2_buf_2
Xbuffer_code0 code0 code0_core vdd_logic vss sg13g2_buf_2
Xbuffer_code1 code1 code1_core vdd_logic vss sg13g2_buf_2
Xbuffer_over_d over_d over_d_core vdd_logic vss sg13g2_buf_2
Xbuffer_valid_d valid_d valid_d_core vdd_logic vss sg13g2_buf_2
Xbuffer_load_code load_code load_code_core vdd_logic vss sg13g2_buf_2
Xbuffer_load_valid load_valid load_valid_core vdd_logic vss sg13g2_buf_2

.ends sequencer_core
