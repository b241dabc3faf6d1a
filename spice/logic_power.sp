* logic_power: sequencer supply switch, output clamps and code retention
.subckt logic_power en rst_n vdd_logic logic_rst_n rect_off rst_p gnd_n mid_rst sample bias_en
+ strobe_lm strobe_h select_over code0 code1 over_d valid_d load_code load_valid
+ vcr0 vcr1 over valid vdd vss

* header
Xheader_drive header_gate en vdd vss sg13g2_inv_1
XMheader vdd_logic header_gate vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; thick oxide for pA off leakage at fast and 70 C, about 1 kOhm on at slow
XCdecouple vdd_logic vss cap_cmim w=20u l=20u ; 0.6 pF holds vdd_logic within tens of mV at a clock edge

* supply sense and local reset
* The sense inverter trips near vdd/2. The sequencer's own reset synchroniser then holds its
* flops for two more clock edges, by which time vdd_logic has settled.
Xsense logic_low vdd_logic vdd vss sg13g2_inv_1
Xclamp_drive clamp_on header_gate logic_low vdd vss sg13g2_or2_1
Xlocal_reset logic_rst_n clamp_on rst_n vdd vss sg13g2_nor2b_1

* output clamps
XMclamp_rect_off rect_off clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_rst_p rst_p clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_gnd_n gnd_n clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_mid_rst mid_rst clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_sample sample clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_bias_en bias_en clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_strobe_lm strobe_lm clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_strobe_h strobe_h clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_select_over select_over clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_code0 code0 clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_code1 code1 clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_over_d over_d clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_valid_d valid_d clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_load_code load_code clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only
XMclamp_load_valid load_valid clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, so clamp_on carries no gate tunnelling; holds leakage only

* retention latches on vdd, cleared by rst_n alone
Xretain_vcr0 vcr0 code0 load_code rst_n vdd vss sg13g2_dlhrq_1
Xretain_vcr1 vcr1 code1 load_code rst_n vdd vss sg13g2_dlhrq_1
Xretain_over over over_d load_code rst_n vdd vss sg13g2_dlhrq_1
Xretain_valid valid valid_d load_valid rst_n vdd vss sg13g2_dlhrq_1

* estimated wire loads
XCwire_en en vss cparasitic c=2f
XCwire_rst_n rst_n vss cparasitic c=5f
XCwire_header_gate header_gate vss cparasitic c=2f
XCwire_vdd_logic vdd_logic vss cparasitic c=20f
XCwire_logic_low logic_low vss cparasitic c=1f
XCwire_clamp_on clamp_on vss cparasitic c=10f
XCwire_logic_rst_n logic_rst_n vss cparasitic c=5f
XCwire_rect_off rect_off vss cparasitic c=3f
XCwire_rst_p rst_p vss cparasitic c=3f
XCwire_gnd_n gnd_n vss cparasitic c=3f
XCwire_mid_rst mid_rst vss cparasitic c=3f
XCwire_sample sample vss cparasitic c=3f
XCwire_bias_en bias_en vss cparasitic c=3f
XCwire_strobe_lm strobe_lm vss cparasitic c=3f
XCwire_strobe_h strobe_h vss cparasitic c=3f
XCwire_select_over select_over vss cparasitic c=3f
XCwire_code0 code0 vss cparasitic c=3f
XCwire_code1 code1 vss cparasitic c=3f
XCwire_over_d over_d vss cparasitic c=3f
XCwire_valid_d valid_d vss cparasitic c=3f
XCwire_load_code load_code vss cparasitic c=4f
XCwire_load_valid load_valid vss cparasitic c=3f
XCwire_vcr0 vcr0 vss cparasitic c=2f
XCwire_vcr1 vcr1 vss cparasitic c=2f
XCwire_over over vss cparasitic c=2f
XCwire_valid valid vss cparasitic c=2f
.ends logic_power
