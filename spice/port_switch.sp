* port_switch: electrode grounding switches for the Cp reset
.subckt port_switch pzp pzn rst_p gnd_n vdd vss

* gate drivers on vdd, thick oxide for pA of leakage while powered down
XMfirst_p_up first_p rst_p vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; under 1 ns into the output pair at slow
XMfirst_p_down first_p rst_p vss vss sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; under 1 ns into the output pair at slow
XMdrive_p_up drive_p first_p vdd vdd sg13_hv_pmos w=32u l=0.45u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u ; about 1 kOhm at slow, a tenth of the gate resistor
XMdrive_p_down drive_p first_p vss vss sg13_hv_nmos w=8u l=0.45u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; about 1 kOhm at slow, a tenth of the gate resistor
XRslow_p drive_p gate_p vss rppd w=0.5u l=19u ; 10 kOhm with 0.4 pF of gate, 4 ns: spreads the channel charge dumped into the electrodes at release
XMfirst_n_up first_n gnd_n vdd vdd sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; minimum, drives 2.6 um of gate
XMfirst_n_down first_n gnd_n vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum, drives 2.6 um of gate
XMdrive_n_up drive_n first_n vdd vdd sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 15 kOhm at slow, a twentieth of the gate resistor
XMdrive_n_down drive_n first_n vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; 13 kOhm at slow, a twentieth of the gate resistor
XRslow_n drive_n gate_n vss rhigh w=0.5u l=110u ; 300 kOhm, 20 ns: pzp's switch is fully on before Cp starts to discharge through this one

* switches
XMground_p pzp gate_p vss vss sg13_hv_nmos w=200u l=0.45u ng=16 as=41.8p ad=38p ps=232u pd=206u ; 20 ohm at fast, so the discharge current of Mground_n pulls pzp at most 50 mV below ground
XMground_n pzn gate_n vss vss sg13_hv_nmos w=30u l=0.45u ng=4 as=7.95p ad=5.7p ps=47.1u pd=31.5u ; 0.7 mA at slow discharges 22 nF from 3.06 V in about 4 clocks

* estimated wire loads
XCwire_pzp pzp vss cparasitic c=50f
XCwire_pzn pzn vss cparasitic c=50f
XCwire_gate_p gate_p vss cparasitic c=10f
XCwire_gate_n gate_n vss cparasitic c=5f
XCwire_drive_p drive_p vss cparasitic c=2f
XCwire_drive_n drive_n vss cparasitic c=2f
XCwire_first_p first_p vss cparasitic c=2f
XCwire_first_n first_n vss cparasitic c=1f
.ends port_switch
