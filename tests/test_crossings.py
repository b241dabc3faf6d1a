import pytest

from scripts import crossings

CASES = "tests/cases"


def read(name, bench, case):
    with open(f"{CASES}/{name}") as stream:
        return crossings.read_run(stream.read(), bench, case)


def test_known_line_parsed():
    run = read("crossings_ota_met.log", "ota", "ff_hot_low")
    assert run.failure == ""
    assert run.figures["supply_na"] == 136.9
    assert run.figures["phase_margin_deg"] == 63.1
    assert run.figures["unity_gain_hz"] == 2.1337e5
    assert run.figures["gate_current_pa"] == 1.3e-7
    assert run.verdicts == {"ota_gate_current": "met", "ota_phase_margin": "met"}
    assert run.cpu_seconds == pytest.approx(42.0)


def test_figure_without_value_refused():
    assert crossings.parse_figures("droop_mv=1.96, pzp_lowest=none") == {"droop_mv": 1.96, "pzp_lowest": None}
    assert crossings.parse_figures("down_na=0.287, ramp_us=0.022 and 2 more") == {"down_na": 0.287, "ramp_us": 0.022}
    assert crossings.parse_figures("out_level=7.4986e-08..1.08, glitches=0") == {"out_level": (7.4986e-08, 1.08), "glitches": 0}
    assert crossings.number((7.4986e-08, 1.08)) == "7.499e-08..1.08"
    with pytest.raises(ValueError):
        crossings.parse_figures("supply_na=12x.4, phase_margin_deg=71.0")
    with pytest.raises(ValueError):
        crossings.parse_figures("no line 'name = number' was printed")
    with pytest.raises(ValueError):
        crossings.parse_figures("out_level=0.1..")


@pytest.mark.parametrize("name, reason", [
    ("crossings_garbled.log", "supply_na=12x.4"),
    ("crossings_stopped.log", "Timestep too small"),
    ("crossings_no_line.log", "no figure line (SIGNOFF ERROR"),
])
def test_unusable_run_fails(name, reason):
    run = read(name, "ota", "ss_cold_low")
    assert reason in run.failure
    assert run.figures == {}
    rows = {"ota_phase_margin": "at least 45 deg"}
    assert crossings.bad(run, rows)
    assert f"| failed: {run.failure} |" in crossings.table_line(run, rows)


def test_line_of_another_case_not_taken():
    run = read("crossings_ota_met.log", "ota", "ss_cold_low")
    assert run.failure.startswith("no figure line")


def test_main_figure_without_value_fails():
    run = crossings.read_run("ota ss_cold_low: supply_na=140, phase_margin_deg=none\nrun: exit 1\n", "ota", "ss_cold_low")
    assert "phase_margin_deg" in run.failure


def test_missed_limit_written_as_missed():
    run = read("crossings_port_switch_missed.log", "port_switch", "ss_hot_low")
    rows = crossings.read_rows(f"{CASES}/crossings_rows.toml")
    assert rows["port_switch"] == {"port_discharge": "at most 4 clocks"}
    assert rows["ota"] == {"ota_phase_margin": "at least 45 deg"}
    line = crossings.table_line(run, rows["port_switch"] | {"port_electrode": "at least -0.1 V"})
    assert "discharge_clocks 4.6" in line
    assert "port_discharge missed, port_electrode met" in line
    assert crossings.bad(run, rows["port_switch"])


def test_row_without_verdict_is_not_met():
    run = read("crossings_ota_met.log", "ota", "ff_hot_low")
    assert not crossings.bad(run, {"ota_phase_margin": "at least 45 deg"})
    assert crossings.bad(run, {"ota_phase_margin": "at least 45 deg", "ota_settling": "at most 40 us"})


def test_run_without_log_fails(tmp_path, monkeypatch):
    (tmp_path / "port_switch").mkdir()
    (tmp_path / "port_switch" / "ss_hot_low.log").write_text(open(f"{CASES}/crossings_port_switch_missed.log").read())
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "ss_hot_low"\nprocess = "ss"\nvdd = 1.08\ntemp = 70\nparams = { vstore = 3.0 }\n'
                      '[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\nvdd = 1.08\ntemp = 70\nres = "wcs"\ncap = "wcs"\nhbt = "wcs"\n')
    out = tmp_path / "crossings.md"
    notes = tmp_path / "notes.md"
    notes.write_text("## Findings\n\nThe ladder settles late.\n")
    monkeypatch.setattr("sys.argv", ["crossings.py", str(tmp_path), "--config", str(config), "--benches", "port_switch",
                                     "--cases", "ss_hot_low", "ff_hot_low", "--commit", "abc1234", "--date", "run-date", "--out", str(out),
                                     "--notes", str(notes)])
    assert crossings.main() == 1
    text = out.read_text()
    assert "commit abc1234" in text
    assert "| ss_hot_low | ss | 1.08 | 70 | typical | 3.0 |" in text
    assert "| ff_hot_low | ff | 1.08 | 70 | wcs |  |" in text
    assert "| port_switch | port_switch | ff_hot_low |  |  | failed: no log" in text
    assert "| port_switch | port_switch | ss_hot_low | discharge_clocks 4.6" in text
    assert text.endswith("|\n\n## Findings\n\nThe ladder settles late.\n")
