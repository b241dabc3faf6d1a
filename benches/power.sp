* power: whole IP on transistors with the routed sequencer, powered down, worst retained state
.include ../spice/bukvos.sp
.include ../build/sequencer_cells.sp
.include harvester.sp
.param amplitude=1.30 crossing=0.7m
.param clock_period=30.5176u edge=20n

* top level with an ammeter in each block's vdd
* Instances and nets are those of spice/bukvos.sp, and tests/test_power_bench.py keeps the two alike.
.subckt bukvos_metered vdd vss pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over
Vmeter_power vdd vdd_power 0
Vmeter_ports vdd vdd_ports 0
Vmeter_sampler vdd vdd_sampler 0
Vmeter_bias vdd vdd_bias 0
Vmeter_buffer vdd vdd_buffer 0
Vmeter_ladder vdd vdd_ladder 0
Vmeter_compare_low vdd vdd_compare_low 0
Vmeter_compare_mid vdd vdd_compare_mid 0
Vmeter_compare_high vdd vdd_compare_high 0

Xpower en rst_n vdd_logic logic_rst_n rect_off rst_p gnd_n mid_rst sample bias_en strobe_lm strobe_h select_over
+ code0 code1 over_d valid_d load_code load_valid vcr0 vcr1 over valid vdd_power vss logic_power
Xsequencer clk logic_rst_n start ip_pos cmp_low cmp_mid cmp_high rect_off rst_p gnd_n mid_rst sample bias_en
+ strobe_lm strobe_h select_over code0 code1 over_d valid_d load_code load_valid vdd_logic vss sequencer_core
Xports pzp pzn rst_p gnd_n vdd_ports vss port_switch
Xsampler pzp vh vs sample mid_rst zero vs_out vdd_sampler vss sampler
Xbias bias_en nbias pbias vdd_bias vss bias
Xbuffer vs vs_out vs_out bias_en pbias nbias vdd_buffer vss ota
Xladder vref zero tap_low tap_mid tap_high bias_en select_over vdd_ladder vss ladder
Xcompare_low vs_out tap_low strobe_lm cmp_low vdd_compare_low vss comparator
Xcompare_mid vs_out tap_mid strobe_lm cmp_mid vdd_compare_mid vss comparator
Xcompare_high vs_out tap_high strobe_h cmp_high vdd_compare_high vss comparator

XCwire_vs_out vs_out vss cparasitic c=20f
XCwire_zero zero vss cparasitic c=5f
XCwire_tap_low tap_low vss cparasitic c=5f
XCwire_tap_mid tap_mid vss cparasitic c=5f
XCwire_tap_high tap_high vss cparasitic c=5f
XCwire_cmp_low cmp_low vss cparasitic c=3f
XCwire_cmp_mid cmp_mid vss cparasitic c=3f
XCwire_cmp_high cmp_high vss cparasitic c=3f
XCwire_sample sample vss cparasitic c=5f
XCwire_mid_rst mid_rst vss cparasitic c=5f
XCwire_rst_p rst_p vss cparasitic c=5f
XCwire_gnd_n gnd_n vss cparasitic c=5f
XCwire_bias_en bias_en vss cparasitic c=8f
XCwire_strobe_lm strobe_lm vss cparasitic c=5f
XCwire_strobe_h strobe_h vss cparasitic c=4f
XCwire_select select_over vss cparasitic c=4f
XCwire_nbias nbias vss cparasitic c=4f
XCwire_pbias pbias vss cparasitic c=4f
.ends bukvos_metered

* supplies and reference
Vdd vdd 0 {vdd}
Vloads vdd_loads 0 {vdd}
Vreference reference 0 0.6
Rreference reference vref 10k

* inputs through 1 kOhm
* en stays low, so vdd_logic never rises and no kit flop is ever bistable. rst_n stays high, since
* it alone clears the retained code. The clock's PULSE edges put a breakpoint at every edge.
Vclock clock_source 0 PULSE(0 {vdd} 10u {edge} {edge} {clock_period/2-edge} {clock_period})
Rclock clock_source clk 1k
Vreset reset_source 0 {vdd}
Rreset reset_source rst_n 1k
Venable enable_source 0 0
Renable enable_source en 1k
Vstart start_source 0 PULSE(0 {vdd} 100u {edge} {edge} {clock_period} 250u)
Rstart start_source start 1k

* harvester, bridge closed while rect_off is clamped low, one flip inside the window
Xharvester pzp pzn rect_off ip_pos rectified vdd harvester amplitude={amplitude} crossing={crossing}

* the IP
Xdut vdd 0 pzp pzn vref vs_out clk rst_n en start ip_pos rect_off vcr0 vcr1 valid over bukvos_metered
XCadc vs_out 0 cap_cmim w=18.2u l=18.2u

* next stages on their own supply
Xload_vcr0 vcr0_b vcr0 vdd_loads 0 sg13g2_inv_1
Xload_vcr1 vcr1_b vcr1 vdd_loads 0 sg13g2_inv_1
Xload_valid valid_b valid vdd_loads 0 sg13g2_inv_1
Xload_over over_b over vdd_loads 0 sg13g2_inv_1
Xload_rect rect_off_b rect_off vdd_loads 0 sg13g2_inv_1

* worst retained state: code 3 with over and valid, every comparator output high
* Each high comparator output holds the unpowered sequencer's thin-oxide inputs, whose gate
* tunnelling the comparator's latch supplies from vdd.
.ic v(xdut.xpower.xretain_vcr0.store)={vdd} v(xdut.xpower.xretain_vcr0.store_b)=0
.ic v(xdut.xpower.xretain_vcr1.store)={vdd} v(xdut.xpower.xretain_vcr1.store_b)=0
.ic v(xdut.xpower.xretain_over.store)={vdd} v(xdut.xpower.xretain_over.store_b)=0
.ic v(xdut.xpower.xretain_valid.store)={vdd} v(xdut.xpower.xretain_valid.store_b)=0
.ic v(xdut.cmp_low)={vdd} v(xdut.xcompare_low.out_b)=0
.ic v(xdut.cmp_mid)={vdd} v(xdut.xcompare_mid.out_b)=0
.ic v(xdut.cmp_high)={vdd} v(xdut.xcompare_high.out_b)=0

* operating point
* The disabled ladder floats at V_REF behind its off foot switch, and at tt Newton, gmin and source
* stepping all fail there. The transient operating point that ngspice then runs drops the .ic states.
* A 1e13 Ohm shunt on every node, as in the ladder bench, lets the operating point converge and adds
* about 0.09 nA at fast.
.options rshunt=1e13

* window of 32 clocks after 200 us of settling
.csparam window_from=200u
.csparam window_to={200u+32*clock_period}
.csparam stop_time={200u+32*clock_period+1u}
.csparam half_supply={vdd/2}

.control
set num_threads=1
save vcr0 vcr1 over valid xdut.cmp_low xdut.cmp_mid xdut.cmp_high xdut.vdd_logic
+ vdd#branch vreference#branch v.xdut.vmeter_power#branch v.xdut.vmeter_ports#branch
+ v.xdut.vmeter_sampler#branch v.xdut.vmeter_bias#branch v.xdut.vmeter_buffer#branch v.xdut.vmeter_ladder#branch
+ v.xdut.vmeter_compare_low#branch v.xdut.vmeter_compare_mid#branch v.xdut.vmeter_compare_high#branch
tran 100n $&stop_time 0 2u

* vdd and V_REF together
let supply_a = 0
let reference_a = 0
meas tran supply_a avg vdd#branch from=$&window_from to=$&window_to
meas tran reference_a avg vreference#branch from=$&window_from to=$&window_to
let down_na = -(supply_a + reference_a) * 1e9
print down_na

* split by block, the ladder with V_REF
let power_a = 0
let ports_a = 0
let sampler_a = 0
let bias_a = 0
let buffer_a = 0
let ladder_a = 0
let low_a = 0
let mid_a = 0
let high_a = 0
meas tran power_a avg v.xdut.vmeter_power#branch from=$&window_from to=$&window_to
meas tran ports_a avg v.xdut.vmeter_ports#branch from=$&window_from to=$&window_to
meas tran sampler_a avg v.xdut.vmeter_sampler#branch from=$&window_from to=$&window_to
meas tran bias_a avg v.xdut.vmeter_bias#branch from=$&window_from to=$&window_to
meas tran buffer_a avg v.xdut.vmeter_buffer#branch from=$&window_from to=$&window_to
meas tran ladder_a avg v.xdut.vmeter_ladder#branch from=$&window_from to=$&window_to
meas tran low_a avg v.xdut.vmeter_compare_low#branch from=$&window_from to=$&window_to
meas tran mid_a avg v.xdut.vmeter_compare_mid#branch from=$&window_from to=$&window_to
meas tran high_a avg v.xdut.vmeter_compare_high#branch from=$&window_from to=$&window_to
let down_logic_power_na = power_a * 1e9
let down_port_switch_na = ports_a * 1e9
let down_sampler_na = sampler_a * 1e9
let down_bias_na = bias_a * 1e9
let down_buffer_na = buffer_a * 1e9
let down_ladder_vdd_na = ladder_a * 1e9
let down_vref_na = -reference_a * 1e9
let down_comparators_na = (low_a + mid_a + high_a) * 1e9
print down_port_switch_na down_vref_na down_ladder_vdd_na down_comparators_na down_sampler_na
print down_bias_na down_buffer_na down_logic_power_na

* the worst state held through the window
let worst_state_held = 1
foreach node vcr0 vcr1 over valid xdut.cmp_low xdut.cmp_mid xdut.cmp_high
  let lowest = 0
  meas tran lowest min v($node) from=$&window_from to=$&window_to
  if lowest < half_supply
    let worst_state_held = 0
  end
end
let highest_logic = 0
meas tran highest_logic max v(xdut.vdd_logic) from=$&window_from to=$&window_to
let logic_supply_mv = highest_logic * 1e3
print worst_state_held logic_supply_mv
.endc
.end
