* sampler: bootstrapped hv sampling switch, hold and 1/4 divider array, vs reset
.subckt sampler pzp vh vs sample mid_rst zero vbuf vdd vss

* phase inverters on hv devices, which leak pA where a kit inverter leaks nA at fast, 70 C
XMinvert_sample_p sample_b sample vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sample_b edge within 1 ns into Mgate_off and Mcharge_bottom at slow
XMinvert_sample_n sample_b sample vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the pmos
XMinvert_late_p sample_late sample_b vdd vdd sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; sample again, after sample_b, for the kick
XMinvert_late_n sample_late sample_b vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the pmos
XMinvert_reset_p mid_rst_b mid_rst vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; drives one thin-oxide gate
XMinvert_reset_n mid_rst_b mid_rst vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum

* sampling switch
XMswitch pzp gate vh vss sg13_hv_nmos w=0.4u l=2u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; narrow and long: 2 pA from vh at Vgs = +0.1 V, ff 70 C; 5 us time constant on 2.4 pF is ample at 200 Hz

* boost capacitor, three array units
XCboost1 top bottom cap_cmim w=18.2u l=18.2u ; 1.5 pF, so Vgs stays above 0.9 vdd with 40 fF more on pgate and below 2.62 V at fast
XCboost2 top bottom cap_cmim w=18.2u l=18.2u
XCboost3 top bottom cap_cmim w=18.2u l=18.2u
XMcharge_bottom bottom sample_b vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; recharges in far less than a clock
XMcharge_top vdd gate top top sg13_hv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; well on top, the highest node in either phase; L = 1 um leaks 1.1 pA a micrometre off top at the peak (fast, 70 C), 5.5 pA at 0.45 um; W = 2 um recharges 1.5 pF within 100 ns at slow
XMinput bottom gate pzp vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; puts the capacitor under the input in track

* gate drive
* pgate holds Mtop_gate off in hold. Mpgate_hold and Mkick form an inverter on sample_late, so pgate
* goes to bottom at the start with nothing holding it up, and back to vdd at the turn-off against any
* coupling from the falling gate and top. sample_late follows sample_b, so the kick starts only once
* Mgate_off and Mcharge_bottom are off, however slow the edge of sample.
XMtop_gate gate pgate top top sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; gate rises in tens of ns
XMgate_off gate sample_b vss vss sg13_hv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; outdrives Mtop_gate so the gate falls while Mtop_gate is still on; L = 1 um leaks 1.3 pA at 2.44 V (fast, 70 C), 15 pA at 0.45 um
XMpgate_hold pgate sample_late vdd top sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; well on top, so pgate above vdd in track reverse-biases nothing; pgate up within 10 ns at sf, 0 C
XMpgate_down pgate gate bottom vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; keeps Mtop_gate at Vgs = -vdd in track
XMkick pgate sample_late bottom vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; starts the track phase before the gate is up, with 40 fF more on pgate

* hold capacitor, C_H = 4 units
XChold1 vh vss cap_cmim w=18.2u l=18.2u ; unit of the array, 500 fF
XChold2 vh vss cap_cmim w=18.2u l=18.2u
XChold3 vh vss cap_cmim w=18.2u l=18.2u
XChold4 vh vss cap_cmim w=18.2u l=18.2u

* divider, C_A = 1 and C_B = 3 units, vs on top plates only
XCupper vs vh cap_cmim w=18.2u l=18.2u ; bottom plate parasitic lands on vh, where it costs nothing
XClower1 vs vss cap_cmim w=18.2u l=18.2u
XClower2 vs vss cap_cmim w=18.2u l=18.2u
XClower3 vs vss cap_cmim w=18.2u l=18.2u

* dummy ring around the 3 by 4 core, less two boost units at its lower left, and the three dummies inside it
XCdummy1 vss vss cap_cmim w=18.2u l=18.2u
XCdummy2 vss vss cap_cmim w=18.2u l=18.2u
XCdummy3 vss vss cap_cmim w=18.2u l=18.2u
XCdummy4 vss vss cap_cmim w=18.2u l=18.2u
XCdummy5 vss vss cap_cmim w=18.2u l=18.2u
XCdummy6 vss vss cap_cmim w=18.2u l=18.2u
XCdummy7 vss vss cap_cmim w=18.2u l=18.2u
XCdummy8 vss vss cap_cmim w=18.2u l=18.2u
XCdummy9 vss vss cap_cmim w=18.2u l=18.2u
XCdummy10 vss vss cap_cmim w=18.2u l=18.2u
XCdummy11 vss vss cap_cmim w=18.2u l=18.2u
XCdummy12 vss vss cap_cmim w=18.2u l=18.2u
XCdummy13 vss vss cap_cmim w=18.2u l=18.2u
XCdummy14 vss vss cap_cmim w=18.2u l=18.2u
XCdummy15 vss vss cap_cmim w=18.2u l=18.2u
XCdummy16 vss vss cap_cmim w=18.2u l=18.2u
XCdummy17 vss vss cap_cmim w=18.2u l=18.2u
XCdummy18 vss vss cap_cmim w=18.2u l=18.2u
XCdummy19 vss vss cap_cmim w=18.2u l=18.2u

* vs reset to zero, a T switch whose middle node follows vbuf while open
* zero is the ladder's tap at V_REF/6, inside the buffer's input range at every corner, so the buffer
* is already balanced when vs is released and its input pair's gate charge stays put.
XMreset_vs vs mid_rst reset_middle vss sg13_hv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; hv for low leakage, 0.2 fF on vs
XMreset_zero reset_middle mid_rst zero vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; vs to zero within a clock
XMreset_follow reset_middle mid_rst_b vbuf vss sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; leaves Mreset_vs with no drain-source voltage
.ends sampler
