* rhigh reference ladder with enable switch, tap decoupling and overrange mux

* low-leakage inverter on thick-oxide devices
.subckt ladder_inv y a vdd vss
XM_up y a vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS width, a few pA off at fast
XM_down y a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC_wire_y y vss cparasitic c=1f
.ends ladder_inv

.subckt ladder vref zero low mid high enable select_over vdd vss

* resistor string, unit 1 at the bottom
* The vs reset level is tap 9 (V_REF/6), so every threshold tap sits 9 units above its share of V_REF.
XR1 n1 foot vss rhigh w=2u l=160u ; 111 kOhm at 1360 Ohm/sq, 320 um2 for 0.28% unit sigma, 0.11 mV at tap 33
XR2 n2 n1 vss rhigh w=2u l=160u ; matched unit
XR3 n3 n2 vss rhigh w=2u l=160u ; matched unit
XR4 n4 n3 vss rhigh w=2u l=160u ; matched unit
XR5 n5 n4 vss rhigh w=2u l=160u ; matched unit
XR6 n6 n5 vss rhigh w=2u l=160u ; matched unit
XR7 n7 n6 vss rhigh w=2u l=160u ; matched unit
XR8 n8 n7 vss rhigh w=2u l=160u ; matched unit
XR9 zero n8 vss rhigh w=2u l=160u ; matched unit
XR10 n10 zero vss rhigh w=2u l=160u ; matched unit
XR11 n11 n10 vss rhigh w=2u l=160u ; matched unit
XR12 n12 n11 vss rhigh w=2u l=160u ; matched unit
XR13 n13 n12 vss rhigh w=2u l=160u ; matched unit
XR14 n14 n13 vss rhigh w=2u l=160u ; matched unit
XR15 n15 n14 vss rhigh w=2u l=160u ; matched unit
XR16 n16 n15 vss rhigh w=2u l=160u ; matched unit
XR17 n17 n16 vss rhigh w=2u l=160u ; matched unit
XR18 n18 n17 vss rhigh w=2u l=160u ; matched unit
XR19 n19 n18 vss rhigh w=2u l=160u ; matched unit
XR20 n20 n19 vss rhigh w=2u l=160u ; matched unit
XR21 low n20 vss rhigh w=2u l=160u ; matched unit
XR22 n22 low vss rhigh w=2u l=160u ; matched unit
XR23 n23 n22 vss rhigh w=2u l=160u ; matched unit
XR24 n24 n23 vss rhigh w=2u l=160u ; matched unit
XR25 n25 n24 vss rhigh w=2u l=160u ; matched unit
XR26 mid n25 vss rhigh w=2u l=160u ; matched unit
XR27 n27 mid vss rhigh w=2u l=160u ; matched unit
XR28 n28 n27 vss rhigh w=2u l=160u ; matched unit
XR29 n29 n28 vss rhigh w=2u l=160u ; matched unit
XR30 n30 n29 vss rhigh w=2u l=160u ; matched unit
XR31 n31 n30 vss rhigh w=2u l=160u ; matched unit
XR32 n32 n31 vss rhigh w=2u l=160u ; matched unit
XR33 tap_high n32 vss rhigh w=2u l=160u ; matched unit
XR34 n34 tap_high vss rhigh w=2u l=160u ; matched unit
XR35 n35 n34 vss rhigh w=2u l=160u ; matched unit
XR36 n36 n35 vss rhigh w=2u l=160u ; matched unit
XR37 n37 n36 vss rhigh w=2u l=160u ; matched unit
XR38 n38 n37 vss rhigh w=2u l=160u ; matched unit
XR39 n39 n38 vss rhigh w=2u l=160u ; matched unit
XR40 n40 n39 vss rhigh w=2u l=160u ; matched unit
XR41 tap_over n40 vss rhigh w=2u l=160u ; matched unit
XR42 n42 tap_over vss rhigh w=2u l=160u ; matched unit
XR43 n43 n42 vss rhigh w=2u l=160u ; matched unit
XR44 n44 n43 vss rhigh w=2u l=160u ; matched unit
XR45 n45 n44 vss rhigh w=2u l=160u ; matched unit
XR46 n46 n45 vss rhigh w=2u l=160u ; matched unit
XR47 n47 n46 vss rhigh w=2u l=160u ; matched unit
XR48 n48 n47 vss rhigh w=2u l=160u ; matched unit
XR49 n49 n48 vss rhigh w=2u l=160u ; matched unit
XR50 n50 n49 vss rhigh w=2u l=160u ; matched unit
XR51 n51 n50 vss rhigh w=2u l=160u ; matched unit
XR52 n52 n51 vss rhigh w=2u l=160u ; matched unit
XR53 n53 n52 vss rhigh w=2u l=160u ; matched unit
XR54 vref n53 vss rhigh w=2u l=160u ; matched unit

* enable switch
XM_enable foot enable vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; thick oxide, pA off at fast and 70 C; under 1.6 kOhm on, 0.14 mV at the foot, which narrows the taps by 0.02%

* tap decoupling
XC_tap_zero zero vss cap_cmim w=36.5u l=36.5u ; 2 pF: takes the charge of vs at each reset
XC_tap_low low vss cap_cmim w=36.5u l=36.5u ; 2 pF: settles the sampling charge of a comparator within a few us
XC_tap_mid mid vss cap_cmim w=36.5u l=36.5u ; matched to XC_tap_low
XC_tap_high tap_high vss cap_cmim w=36.5u l=36.5u ; matched to XC_tap_low
XC_tap_over tap_over vss cap_cmim w=36.5u l=36.5u ; matched to XC_tap_low

* overrange mux
XI_select select_b select_over vdd vss ladder_inv
XM_high_n high select_b tap_high vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; about 20 kOhm at slow, settles the 200 fF hold cap in 4 ns
XM_high_p high select_over tap_high vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; completes the gate, weak at 0.37 V
XM_over_n high select_over tap_over vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM_high_n
XM_over_p high select_b tap_over vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as XM_high_p

* wire loads
XC_wire_vref vref vss cparasitic c=5f
XC_wire_foot foot vss cparasitic c=2f
XC_wire_n1 n1 vss cparasitic c=2f
XC_wire_n2 n2 vss cparasitic c=2f
XC_wire_n3 n3 vss cparasitic c=2f
XC_wire_n4 n4 vss cparasitic c=2f
XC_wire_n5 n5 vss cparasitic c=2f
XC_wire_n6 n6 vss cparasitic c=2f
XC_wire_n7 n7 vss cparasitic c=2f
XC_wire_n8 n8 vss cparasitic c=2f
XC_wire_n9 zero vss cparasitic c=2f
XC_wire_n10 n10 vss cparasitic c=2f
XC_wire_n11 n11 vss cparasitic c=2f
XC_wire_n12 n12 vss cparasitic c=2f
XC_wire_n13 n13 vss cparasitic c=2f
XC_wire_n14 n14 vss cparasitic c=2f
XC_wire_n15 n15 vss cparasitic c=2f
XC_wire_n16 n16 vss cparasitic c=2f
XC_wire_n17 n17 vss cparasitic c=2f
XC_wire_n18 n18 vss cparasitic c=2f
XC_wire_n19 n19 vss cparasitic c=2f
XC_wire_n20 n20 vss cparasitic c=2f
XC_wire_n21 low vss cparasitic c=2f
XC_wire_n22 n22 vss cparasitic c=2f
XC_wire_n23 n23 vss cparasitic c=2f
XC_wire_n24 n24 vss cparasitic c=2f
XC_wire_n25 n25 vss cparasitic c=2f
XC_wire_n26 mid vss cparasitic c=2f
XC_wire_n27 n27 vss cparasitic c=2f
XC_wire_n28 n28 vss cparasitic c=2f
XC_wire_n29 n29 vss cparasitic c=2f
XC_wire_n30 n30 vss cparasitic c=2f
XC_wire_n31 n31 vss cparasitic c=2f
XC_wire_n32 n32 vss cparasitic c=2f
XC_wire_n33 tap_high vss cparasitic c=2f
XC_wire_n34 n34 vss cparasitic c=2f
XC_wire_n35 n35 vss cparasitic c=2f
XC_wire_n36 n36 vss cparasitic c=2f
XC_wire_n37 n37 vss cparasitic c=2f
XC_wire_n38 n38 vss cparasitic c=2f
XC_wire_n39 n39 vss cparasitic c=2f
XC_wire_n40 n40 vss cparasitic c=2f
XC_wire_n41 tap_over vss cparasitic c=2f
XC_wire_n42 n42 vss cparasitic c=2f
XC_wire_n43 n43 vss cparasitic c=2f
XC_wire_n44 n44 vss cparasitic c=2f
XC_wire_n45 n45 vss cparasitic c=2f
XC_wire_n46 n46 vss cparasitic c=2f
XC_wire_n47 n47 vss cparasitic c=2f
XC_wire_n48 n48 vss cparasitic c=2f
XC_wire_n49 n49 vss cparasitic c=2f
XC_wire_n50 n50 vss cparasitic c=2f
XC_wire_n51 n51 vss cparasitic c=2f
XC_wire_n52 n52 vss cparasitic c=2f
XC_wire_n53 n53 vss cparasitic c=2f
XC_wire_high high vss cparasitic c=3f
XC_wire_enable enable vss cparasitic c=2f
XC_wire_select_over select_over vss cparasitic c=3f
XC_wire_select_b select_b vss cparasitic c=2f
.ends ladder
