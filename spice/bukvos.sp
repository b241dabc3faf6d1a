* bukvos: open-circuit-voltage sampler and MPPT arbiter, top level
* The sequencer_core subcircuit is not defined here. A bench includes either
* benches/sequencer_rtl.sp (RTL under d_cosim behind kit cells) or the
* routed build/sequencer_cells.sp.
.subckt bukvos vdd vss pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over

* supply switching, clamps and retention
Xpower en rst_n vdd_logic logic_rst_n rect_off rst_p gnd_n mid_rst sample bias_en strobe_lm strobe_h select_over
+ code0 code1 over_d valid_d load_code load_valid vcr0 vcr1 over valid vdd vss logic_power

* sequencer
Xsequencer clk logic_rst_n start ip_pos cmp_low cmp_mid cmp_high rect_off rst_p gnd_n mid_rst sample bias_en
+ strobe_lm strobe_h select_over code0 code1 over_d valid_d load_code load_valid vdd_logic vss sequencer_core

* harvester port
Xports pzp pzn rst_p gnd_n vdd vss port_switch
Xsampler pzp vh vs sample mid_rst zero vs_out vdd vss sampler

* buffer and bias
Xbias bias_en nbias pbias vdd vss bias
Xbuffer vs vs_out vs_out bias_en pbias nbias vdd vss ota

* thresholds
Xladder vref zero tap_low tap_mid tap_high bias_en select_over vdd vss ladder
Xcompare_low vs_out tap_low strobe_lm cmp_low vdd vss comparator
Xcompare_mid vs_out tap_mid strobe_lm cmp_mid vdd vss comparator
Xcompare_high vs_out tap_high strobe_h cmp_high vdd vss comparator

* estimated wire loads
XCwire_vs_out vs_out vss cparasitic c=20f
XCwire_zero zero vss cparasitic c=5f
XCwire_tap_low tap_low vss cparasitic c=5f
XCwire_tap_mid tap_mid vss cparasitic c=5f
XCwire_tap_high tap_high vss cparasitic c=5f
XCwire_cmp_low cmp_low vss cparasitic c=3f
XCwire_cmp_mid cmp_mid vss cparasitic c=3f
XCwire_cmp_high cmp_high vss cparasitic c=3f
XCwire_sample sample vss cparasitic c=5f
XCwire_mid_rst mid_rst vss cparasitic c=5f
XCwire_rst_p rst_p vss cparasitic c=5f
XCwire_gnd_n gnd_n vss cparasitic c=5f
XCwire_bias_en bias_en vss cparasitic c=8f
XCwire_strobe_lm strobe_lm vss cparasitic c=5f
XCwire_strobe_h strobe_h vss cparasitic c=4f
XCwire_select select_over vss cparasitic c=4f
XCwire_nbias nbias vss cparasitic c=4f
XCwire_pbias pbias vss cparasitic c=4f
.ends bukvos
