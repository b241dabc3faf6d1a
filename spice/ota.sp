* ota: two-stage Miller buffer with a PMOS input pair on its own n-well

.subckt ota inp inn out enable pbias nbias vdd vss

* enable inverter
XM_en_p enable_n enable vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, negligible leakage either way
XM_en_n enable_n enable vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, negligible leakage either way

* input stage
XM_tail_sw tail_top enable_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series switch, under 1 mV drop
XM_tail tail pbias tail_top vdd sg13_lv_pmos w=2.5u l=4u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; 1.25 bias units, for the pair and the shifter
XM_in_p drain_p inp tail tail sg13_hv_pmos w=90u l=3u ng=1 as=30.6p ad=30.6p ps=180.68u pd=180.68u ; thick oxide, a thin pair leaks 4.8 pA at fast; W/L 30 for headroom at slow; Pelgrom 0.39 mV
XM_in_n drain_n inn tail tail sg13_hv_pmos w=90u l=3u ng=1 as=30.6p ad=30.6p ps=180.68u pd=180.68u ; matched to XM_in_p
XM_casc_p stage1 cascode drain_p drain_p sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; drain_p follows inp, which bootstraps Cgd; Vsg 0.1 V at fast leaves the pair 0.1 V
XM_casc_n mirror cascode drain_n drain_n sg13_lv_pmos w=20u l=2u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u ; matched to XM_casc_p

* cascode gate
XM_shift cascode cascode tail tail sg13_hv_pmos w=80u l=3u ng=1 as=27.2p ad=27.2p ps=160.68u pd=160.68u ; an eighth of the pair's density, cascode 80 mV above the input
XM_shift_sink cascode nbias vss vss sg13_lv_nmos w=0.5u l=16u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a sixteenth of a bias unit; any change in its current moves the tail and shows as input capacitance

* load mirror
XM_load_d mirror mirror vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; Pelgrom 0.41 mV referred to the input in weak inversion, W/L 0.0125 keeps Vgs above 5 UT at fast
XM_load_o stage1 mirror vss vss sg13_lv_nmos w=1u l=80u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matched to XM_load_d

* output stage
XM_out_sw out_top enable_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series switch, under 1 mV drop
XM_out_p out pbias out_top vdd sg13_lv_pmos w=8u l=4u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u ; four bias units
XM_out_n out stage1 vss vss sg13_lv_nmos w=2u l=20u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same current density as the load, low systematic offset

* compensation
XR_zero stage1 zero vss rhigh w=0.5u l=1200u ; 3.5 MOhm, zero in the left half-plane near the output pole
XC_miller zero out cap_cmim w=24u l=24u ; 0.86 pF, unity gain near 40 kHz

* off clamps
XM_clamp_stage1 stage1 enable_n vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thick oxide, a thin one leaks 2 nA out of stage1 at fast
XM_clamp_out out enable_n vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; thick oxide, out to vss while off

* wire loads
XC_wire_inp inp vss cparasitic c=1f
XC_wire_inn inn vss cparasitic c=2f
XC_wire_out out vss cparasitic c=3f
XC_wire_tail tail vss cparasitic c=2f
XC_wire_stage1 stage1 vss cparasitic c=2f
XC_wire_mirror mirror vss cparasitic c=2f
XC_wire_drain_p drain_p vss cparasitic c=2f
XC_wire_drain_n drain_n vss cparasitic c=2f
XC_wire_cascode cascode vss cparasitic c=2f
XC_wire_zero zero vss cparasitic c=1f
XC_wire_tail_top tail_top vss cparasitic c=1f
XC_wire_out_top out_top vss cparasitic c=1f
XC_wire_enable_n enable_n vss cparasitic c=2f
XC_wire_pbias pbias vss cparasitic c=2f
XC_wire_nbias nbias vss cparasitic c=1f

.ends ota
