* port_switch: electrode grounding switches for the Cp reset
.subckt port_switch pzp pzn rst_p gnd_n vdd vss

* gate drivers on vdd
Xdrive_p drive_p rst_p vdd vss sg13g2_buf_8
XRslow_p drive_p gate_p vss rppd w=0.5u l=19u ; 10 kOhm with 0.4 pF of gate, 4 ns: spreads the channel charge dumped into the electrodes at release
Xdrive_n drive_n gnd_n vdd vss sg13g2_buf_1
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
.ends port_switch
