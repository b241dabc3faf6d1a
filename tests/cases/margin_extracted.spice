* sampler, extracted by Magic
.subckt other a b
R0 a b 1k
.ends other
.subckt sampler pzp vh sample vdd vss
X0 top bottom cap_cmim l=18.2u w=18.2u
X1 gate pgate top top sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X2 pgate sample bottom vss sg13_hv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.45u
X3 pzp gate vh vss sg13_hv_nmos ad=0.136p pd=1.48u as=0.136p ps=1.48u w=0.4u l=2u
Cw0 gate pgate 4.9563e-16
Cw1 top vss 1.06392e-14
.ends sampler
