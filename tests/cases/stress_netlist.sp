* two-level netlist for the stress scan
.subckt inner a b vss
XM1 a g vss vss sg13_hv_nmos w=1u l=0.45u
XC1 a b cap_cmim w=10u l=10u
XCwire g vss cparasitic c=1f
.ends inner
.subckt outer top bottom vss
Xleft top middle vss inner
XR1 middle bottom vss rhigh w=0.5u l=10u
.ends outer
Xdut pzp pzn 0 outer
