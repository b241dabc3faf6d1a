* bias: weak-inversion beta multiplier with start-up and enable

.subckt bias enable nbias pbias vdd vss

* enable inverter
XM_en_p enable_n enable vdd vdd sg13_hv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, negligible leakage either way
XM_en_n enable_n enable vss vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, negligible leakage either way

* core
XM_n1 nbias nbias vss vss sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit diode, weak inversion
XM_n2 pbias nbias source_k vss sg13_lv_nmos w=16u l=4u ng=1 as=5.44p ad=5.44p ps=32.68u pd=32.68u ; K = 8, 96 mV across the resistor with body effect
XM_p1 nbias pbias top_p1 vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit, matches the buffer's mirrors
XM_p2 pbias pbias top_p2 vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit diode
XR_1 source_k mid_r1 vss rhigh w=0.5u l=460u ; 1360 ohm/sq, 4 x 1.36 MOhm for 18 nA
XR_2 mid_r1 mid_r2 vss rhigh w=0.5u l=460u ; segment
XR_3 mid_r2 mid_r3 vss rhigh w=0.5u l=460u ; segment
XR_4 mid_r3 foot vss rhigh w=0.5u l=460u ; segment

* supply switches
XM_sw1 top_p1 enable_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series switch, 1 mV drop
XM_sw2 top_p2 enable_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; series switch, 1 mV drop
XM_sw_foot foot enable vss vss sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; thick oxide; without it XM_n2 leaks 16 nA at fast with pbias at vdd

* off clamps
XM_clamp_n nbias enable_n vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thick oxide, holds nbias at vss while off
XM_clamp_p pbias enable vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thick oxide, holds pbias at vdd while off

* start-up
XM_start_e start_top enable_n vdd vdd sg13_hv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thick oxide, off with enable low
XM_start nbias kick start_top vdd sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, limits the kick to a few uA
XM_kick_p kick pbias vdd vdd sg13_lv_pmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; unit mirror charges kick once running
XM_kick_r kick enable_n vss vss sg13_hv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; thick oxide, kick reset while off
XC_kick kick vss cap_cmim w=8u l=8u ; 96 fF holds kick low through a supply ramp

* wire loads
XC_wire_nbias nbias vss cparasitic c=3f
XC_wire_pbias pbias vss cparasitic c=3f
XC_wire_enable_n enable_n vss cparasitic c=2f
XC_wire_source_k source_k vss cparasitic c=1f
XC_wire_mid_r1 mid_r1 vss cparasitic c=1f
XC_wire_mid_r2 mid_r2 vss cparasitic c=1f
XC_wire_mid_r3 mid_r3 vss cparasitic c=1f
XC_wire_top_p1 top_p1 vss cparasitic c=1f
XC_wire_top_p2 top_p2 vss cparasitic c=1f
XC_wire_start_top start_top vss cparasitic c=1f
XC_wire_kick kick vss cparasitic c=1f
XC_wire_foot foot vss cparasitic c=1f

.ends bias
