* PMOS-input StrongARM comparator with sampled inputs and a NAND output latch

* low-leakage gates on thick-oxide devices, 100 times less off current than the thin ones
.subckt comparator_inv y a vdd vss
XM_up y a vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; twice the NMOS width for a threshold near vdd/2
XM_down y a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC_wire_y y vss cparasitic c=1f
.ends comparator_inv

.subckt comparator_nand2 y a b vdd vss
XM_up_a y a vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the inverter
XM_up_b y b vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; as the inverter
XM_down_a y a stack vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; doubled for the stack
XM_down_b stack b vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u ; doubled for the stack
XC_wire_y y vss cparasitic c=1f
XC_wire_stack stack vss cparasitic c=0.5f
.ends comparator_nand2

.subckt comparator_nor2 y a b vdd vss
XM_up_a stack a vdd vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; doubled for the stack
XM_up_b y b stack vdd sg13_hv_pmos w=1.2u l=0.4u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; doubled for the stack
XM_down_a y a vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XM_down_b y b vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum
XC_wire_y y vss cparasitic c=1f
XC_wire_stack stack vss cparasitic c=0.5f
.ends comparator_nor2

.subckt comparator inp inn clk out vdd vss

* clock phases
* The inputs are held on their own caps during evaluation and reconnected only after the reset, so the
* pair's gate charge never reaches the buffer or the tap: the tail starts after the sample switches open
* and stops before they close.
XI_delay_1 clk_mid clk vdd vss comparator_inv
XI_delay_2 clk_late clk_mid vdd vss comparator_inv
XI_sample sample clk clk_late vdd vss comparator_nor2
XI_enable enable_b clk clk_late vdd vss comparator_nand2

* input sampling
XM_sample_p gp sample inp vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; small, injects about 0.1 fC onto the hold cap
XM_sample_n gn sample inn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; matched to XM_sample_p
XC_hold_p gp vss cap_cmim w=11.5u l=11.5u ; 200 fF, about the pair's gate capacitance in inversion
XC_hold_n gn vss cap_cmim w=11.5u l=11.5u ; matched to XC_hold_p

* tail and input pair
XM_switch head enable_b vdd vdd sg13_hv_pmos w=0.3u l=0.4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; thick oxide, off when idle
XM_tail tail vss head vdd sg13_lv_pmos w=0.3u l=8u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; always on, limits evaluation to about 1 uA
XM_inp xp gp tail vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; 24 um2 for 0.64 mV pair sigma, well on vdd to keep depletion charge off the gates
XM_inn xn gn tail vdd sg13_lv_pmos w=12u l=2u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u ; matched to XM_inp

* regenerative latch
XM_latch_p op on xp vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2, offset divided by the pair's integration gain
XM_latch_n on op xn vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM_latch_p
XM_cross_p op on vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 2 um2, holds the common mode below the buffer threshold
XM_cross_n on op vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matched to XM_cross_p

* reset
XM_reset_xp xp enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, resets within nanoseconds
XM_reset_xn xn enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, resets within nanoseconds
XM_reset_op op enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, resets within nanoseconds
XM_reset_on on enable_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; minimum switch, resets within nanoseconds

* set and clear
* No threshold skew is needed here. The NMOS pair holds both StrongARM nodes below 0.28 V until
* they split, and these inverters switch at 0.57 V or more, so a common-mode rise cannot reach the latch.
XI_set_drive set_b on vdd vss comparator_inv
XI_clear_drive clear_b op vdd vss comparator_inv

* output latch
XI_set out set_b out_b vdd vss comparator_nand2
XI_clear out_b clear_b out vdd vss comparator_nand2

* wire loads
XC_wire_inp inp vss cparasitic c=3f
XC_wire_inn inn vss cparasitic c=3f
XC_wire_clk clk vss cparasitic c=2f
XC_wire_clk_mid clk_mid vss cparasitic c=1f
XC_wire_clk_late clk_late vss cparasitic c=1f
XC_wire_sample sample vss cparasitic c=2f
XC_wire_enable_b enable_b vss cparasitic c=3f
XC_wire_gp gp vss cparasitic c=2f
XC_wire_gn gn vss cparasitic c=2f
XC_wire_head head vss cparasitic c=1f
XC_wire_tail tail vss cparasitic c=1f
XC_wire_xp xp vss cparasitic c=1f
XC_wire_xn xn vss cparasitic c=1f
XC_wire_op op vss cparasitic c=1f
XC_wire_on on vss cparasitic c=1f
XC_wire_set_b set_b vss cparasitic c=1f
XC_wire_clear_b clear_b vss cparasitic c=1f
XC_wire_out out vss cparasitic c=2f
XC_wire_out_b out_b vss cparasitic c=1f
.ends comparator
