from pathlib import Path

import pytest

from scripts import sequencer_power

CASES = Path(__file__).parent / "cases"


def log(name):
    return (CASES / f"sequencer_power_{name}.log").read_text()


def analyse(text, clock_cell_a):
    """The figure as the bench makes it from one OpenROAD log and the clock cell's current."""
    registers, loads, net_loads = sequencer_power.parse_netlist_facts(text)
    _, unannotated = sequencer_power.parse_annotation(sequencer_power.section(text, "annotation"))
    sequencer_power.check_annotation(unannotated, registers)
    groups = sequencer_power.parse_power_report(sequencer_power.section(text, "power"))
    cells = sequencer_power.clock_input_cells(loads, registers)
    cell_w = sum(sequencer_power.parse_instance_power(sequencer_power.section(text, f"cell_power {instance}"),
                                                      instance) for instance, _, _ in cells)
    return (sequencer_power.active_current_na(groups["Total"][3], cell_w, clock_cell_a),
            [net_loads[instance] for instance, _, _ in cells])


def test_known_answer():
    # Total 147.2852 nW and the buffer's 9.742676 nW over 1.20 V, with 8.616452 nA for the buffer on transistors
    figure, load_pf = analyse(log("openroad"), 8.616452e-9)
    assert figure == pytest.approx(122.73767 - 8.11890 + 8.61645, abs=1e-3)
    assert load_pf == pytest.approx([0.152668])


def test_clock_cell_replaces_its_own_figure():
    low, _ = analyse(log("openroad"), 0.0)
    high, _ = analyse(log("openroad"), 20e-9)
    assert high - low == pytest.approx(20.0, abs=1e-6)


def test_total_column_is_read():
    groups = sequencer_power.parse_power_report(sequencer_power.section(log("openroad"), "power"))
    internal, switching, leakage, total = groups["Total"]
    assert (internal, switching, leakage, total) == (9.684417e-08, 8.834958e-09, 4.160613e-08, 1.472852e-07)
    assert groups["Clock"][1] == 7.248104e-09


def test_registers_and_clock_cell():
    registers, loads, _ = sequencer_power.parse_netlist_facts(log("openroad"))
    assert len(registers) == 46
    assert sequencer_power.clock_input_cells(loads, registers) == [("_282_", "sg13g2_buf_1", "A")]


def two_clock_cells(first_w, second_w):
    """The known log with a second buffer on the clock port, as the routed tree has it."""
    text = log("openroad")
    second = f"""begin cell_power _290b_
     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 0.000000e+00 {second_w:.6e} 0.000000e+00 {second_w:.6e} _290b_
end cell_power
"""
    text = text.replace("clock_net_load_pf _282_ 0.1526680000000001",
                        "clock_net_load_pf _282_ 0.1526680000000001\n"
                        "clock_load _290b_ sg13g2_buf_2 A\nclock_net_load_pf _290b_ 0.0031")
    text = text.replace("9.742676e-09 _282_", f"{first_w:.6e} _282_").replace(
        "2.428315e-09 7.204044e-09 1.103172e-10", f"0.000000e+00 {first_w:.6e} 0.000000e+00")
    return text + second


def test_every_clock_input_cell_is_replaced():
    # Total 147.2852 nW less 6 and 1.2 nW for the two cells, over 1.20 V, plus 10 nA on transistors
    figure, loads = analyse(two_clock_cells(6.0e-9, 1.2e-9), 10e-9)
    assert figure == pytest.approx((147.2852 - 6.0 - 1.2) / 1.20 + 10.0, abs=1e-3)
    assert loads == pytest.approx([0.152668, 0.0031])
    swapped, _ = analyse(two_clock_cells(1.2e-9, 6.0e-9), 10e-9)
    assert swapped == pytest.approx(figure, abs=1e-3)


def test_garbled_report_fails():
    with pytest.raises(sequencer_power.PowerError, match="garbled"):
        analyse(log("garbled"), 8.6e-9)


def test_missing_report_fails():
    with pytest.raises(sequencer_power.PowerError, match="power"):
        analyse(log("no_power"), 8.6e-9)


def test_empty_log_fails():
    with pytest.raises(sequencer_power.PowerError):
        analyse("", 8.6e-9)


def test_groups_that_do_not_add_up_fail():
    text = sequencer_power.section(log("openroad"), "power").replace("1.180503e-07", "2.180503e-07")
    with pytest.raises(sequencer_power.PowerError, match="add up"):
        sequencer_power.parse_power_report(text)


def test_unannotated_flop_fails():
    with pytest.raises(sequencer_power.PowerError, match="_283_/D"):
        analyse(log("unannotated_flop"), 8.6e-9)


def test_unannotated_clock_fails():
    with pytest.raises(sequencer_power.PowerError, match="clk"):
        analyse(log("unannotated_clock"), 8.6e-9)


def test_unannotated_gate_pin_passes():
    sequencer_power.check_annotation(["_251_/A"], {"_283_", "_284_"})


def test_clock_on_the_flops_fails():
    with pytest.raises(sequencer_power.PowerError, match="drives the register _283_"):
        analyse(log("clock_direct"), 8.6e-9)


def test_ngspice_figure():
    text = "supply_a = -8.6e-09 from= 1e-4 to= 2e-4\nclock_cell_a = 8.6164520000e-09\n"
    assert sequencer_power.parse_ngspice_figure(text, "clock_cell_a") == pytest.approx(8.616452e-9)
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.parse_ngspice_figure("Error: no such vector clock_cell_a\n", "clock_cell_a")


def test_testbench_log():
    code, over, latency = sequencer_power.parse_testbench(
        "valid_time_us = 8097.158\nlatency_cycles = 1.5533\ncode = 2\nover = 0\n")
    assert (code, over, latency) == (2, 0, 1.5533)
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.parse_testbench("FAIL no valid within two periods of the start\n")


def test_liberty_slew_limit():
    text = """
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 2.5074");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 9.0");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    index_1 ("0.0186, 1.263");
  }
"""
    assert sequencer_power.liberty_slew_limit(text) == pytest.approx(2.5074)
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.liberty_slew_limit("library (empty) { }")


def test_clock_cell_deck_pins():
    deck = sequencer_power.clock_cell_deck("header.spice", "cells.spice", [
        ("clkbuf_0_clk", "sg13g2_buf_1", ["X", "A", "VDD", "VSS"], "A", 0.152668),
        ("clkbuf_regs_0_clk", "sg13g2_inv_1", ["Y", "A", "VDD", "VSS"], "A", 0.0031)])
    assert "Xcell0 clock_tree0 clk vdd_logic 0 sg13g2_buf_1" in deck
    assert "Cclock_tree0 clock_tree0 0 0.152668p" in deck
    assert "Xcell1 clock_tree1 clk vdd_logic 0 sg13g2_inv_1" in deck
    assert "Cclock_tree1 clock_tree1 0 0.0031p" in deck
    with pytest.raises(sequencer_power.PowerError):
        sequencer_power.clock_cell_deck("header.spice", "cells.spice", [
            ("_251_", "sg13g2_nand2_1", ["Y", "A", "B", "VDD", "VSS"], "A", 0.1)])


def test_nothing_on_the_clock_fails():
    with pytest.raises(sequencer_power.PowerError, match="nothing loads"):
        sequencer_power.clock_input_cells([], {"_283_"})
