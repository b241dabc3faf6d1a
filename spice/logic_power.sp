* logic_power: sequencer supply switch, output clamps and code retention

* retention latch, transparent while gate is high, cleared while clear_n is low
.subckt logic_power_latch q d gate clear_n vdd vss

* gate phases
XMgate_p gate_b gate vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives two gates, ns edge at slow
XMgate_n gate_b gate vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives two gates

* input
XMinput_p d_b d vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives two gates, ns edge at slow
XMinput_n d_b d vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives two gates
XMwrite_data_p write_p d_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair writes store within 10 ns at slow
XMwrite_gate_p store gate_b write_p vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; series pair writes store within 10 ns at slow
XMwrite_gate_n store gate write_n vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, nmos already 4x the pmos
XMwrite_data_n write_n d_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, nmos already 4x the pmos

* storage with clear
* The feedback is a clocked inverter as strong as the write path, so nothing fights a write and
* a coupled glitch meets full-strength restoring current.
XMstore_p store_b store vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; matches the write path
XMclear_p store_b clear_n vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; clears within ns at slow
XMstore_n store_b store clear_mid vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, nmos already 4x the pmos
XMclear_n clear_mid clear_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, nmos already 4x the pmos
XMhold_data_p hold_p store_b vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as strong as the write path
XMhold_gate_p store gate hold_p vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as strong as the write path
XMhold_gate_n store gate_b hold_n vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as strong as the write path
XMhold_data_n hold_n store_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; as strong as the write path

* output
XMoutput_p q store_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; rises in a few ns into a kit input and wire at slow
XMoutput_n q store_b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; falls faster than the pmos rises

* estimated wire loads
XCwire_gate_b gate_b vss cparasitic c=1f
XCwire_d_b d_b vss cparasitic c=1f
XCwire_store store vss cparasitic c=1f
XCwire_store_b store_b vss cparasitic c=1f
.ends logic_power_latch

.subckt logic_power en rst_n vdd_logic logic_rst_n rect_off rst_p gnd_n mid_rst sample bias_en
+ strobe_lm strobe_h select_over code0 code1 over_d valid_d load_code load_valid
+ vcr0 vcr1 over valid vdd vss

* header
XMheader_drive_p header_gate en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; header off within ns of en falling
XMheader_drive_n header_gate en vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; header gate down in a few ns at slow, so the header sets the ramp
XMheader vdd_logic header_gate vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; thick oxide for pA off leakage at fast and 70 C, about 1 kOhm on at slow
XCdecouple vdd_logic vss cap_cmim w=20u l=20u ; 0.6 pF holds vdd_logic within tens of mV at a clock edge

* supply sense and clamp drive
* clamp_on is high while en is low or vdd_logic is below about vdd/2. The sequencer's own reset
* synchroniser then holds its flops for two more clock edges, by which time vdd_logic has settled.
XMsense_p clamp_on vdd_logic vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; against the weak stack, trip near vdd/2
XMenable_p clamp_on en vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; clamps on within ns of en falling
XMsense_n clamp_on vdd_logic sense_mid vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum stack, lifts the trip to vdd/2
XMenable_n sense_mid en vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum stack, lifts the trip to vdd/2

* local reset
XMreset_p reset rst_n vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives two gates
XMreset_n reset rst_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives two gates
XMrelease_clamp_p release_mid clamp_on vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, ns edges into two flop resets
XMrelease_reset_p logic_rst_n reset release_mid vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; series pair, ns edges into two flop resets
XMhold_clamp_n logic_rst_n clamp_on vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, resets within ns
XMhold_reset_n logic_rst_n reset vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, resets within ns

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
Xretain_vcr0 vcr0 code0 load_code rst_n vdd vss logic_power_latch
Xretain_vcr1 vcr1 code1 load_code rst_n vdd vss logic_power_latch
Xretain_over over over_d load_code rst_n vdd vss logic_power_latch
Xretain_valid valid valid_d load_valid rst_n vdd vss logic_power_latch

* estimated wire loads
XCwire_en en vss cparasitic c=2f
XCwire_rst_n rst_n vss cparasitic c=5f
XCwire_header_gate header_gate vss cparasitic c=2f
XCwire_vdd_logic vdd_logic vss cparasitic c=20f
XCwire_clamp_on clamp_on vss cparasitic c=10f
XCwire_reset reset vss cparasitic c=1f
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
