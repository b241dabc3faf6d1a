import pytest

from scripts import model_records

BenchError = model_records.BenchError


def test_sweeps_cover_the_range():
    energy = model_records.levels(0.26, 1.30, 0.04)
    full = model_records.levels(0.26, 1.30, 0.01)
    assert (len(energy), energy[0], energy[-1]) == (27, 0.26, 1.30)
    assert (len(full), full[1], full[-1]) == (105, 0.27, 1.30)


@pytest.mark.parametrize("amplitude, code", [(0.26, 0), (0.532, 0), (0.534, 1), (0.752, 1), (0.754, 2),
                                             (1.064, 2), (1.066, 3), (3.0, 3)])
def test_expected_code(amplitude, code):
    assert model_records.expected_code(amplitude) == code


def decision(**changes):
    fields = {"code": 2, "latency_cycles": 1.5533, "held_vs": 0.3166, "held_vs_out": 0.3166, "start_us": 330.5,
              "harvested_j": 1e-7, "missed_j": 5e-8, "dumped_j": 2.5e-8, "active_us": 8000.0}
    fields.update(changes)
    return fields


def test_energy_shares_known_answer():
    row = model_records.energy_row(0.87, decision())
    supply_pct = 100 * model_records.SUPPLY_W * 8e-3 / 1e-7
    assert row["dumped_pct"] == pytest.approx(25.0)
    assert row["missed_pct"] == pytest.approx(50.0)
    assert row["supply_pct"] == pytest.approx(supply_pct)
    assert row["total_pct"] == pytest.approx(75.0 + supply_pct)
    assert row["harvested_nj"] == pytest.approx(100.0)


def test_supply_power_from_the_recorded_currents():
    # 1.20 V times 250.2 nA, and 0.600 V times 96.6 nA
    assert model_records.SUPPLY_W == pytest.approx(358.2e-9)


def test_energy_without_harvest_fails():
    with pytest.raises(BenchError, match="no harvest"):
        model_records.energy_row(0.26, decision(harvested_j=0.0))


def test_energy_table_round_trip(tmp_path):
    path = tmp_path / "energy.csv"
    rows = [model_records.energy_row(amplitude, decision()) for amplitude in (0.26, 1.30)]
    model_records.write_energy(path, rows)
    read = model_records.read_energy(path)
    assert [row["amplitude_v"] for row in read] == [0.26, 1.30]
    assert read[0]["dumped_pct"] == pytest.approx(25.0)


@pytest.mark.parametrize("text", ["amplitude_v,code\n0.26,0\n", ",".join(model_records.ENERGY_COLUMNS) + "\n"])
def test_garbled_energy_table_fails(tmp_path, text):
    path = tmp_path / "energy.csv"
    path.write_text(text)
    with pytest.raises(BenchError):
        model_records.read_energy(path)


def test_histogram_bins_at_float_edges():
    assert model_records.histogram([0.7, 0.69, 1.553, 1.5], 0.1) == {0.6: 1, 0.7: 1, 1.5: 2}


@pytest.mark.parametrize("order", [1, -1])
def test_phase_summary_finds_extremes_and_wrong_codes_in_either_order(order):
    results = {0.87: [decision(latency_cycles=0.7), decision(latency_cycles=1.55, code=1)][::order],
               0.435: [decision(code=0, latency_cycles=1.2)]}
    wrong, shortest, longest, mean, counts = model_records.phase_summary(results)
    assert wrong == [(0.87, 330.5, 1)]
    assert (shortest, longest) == (0.7, 1.55)
    assert mean == pytest.approx((0.7 + 1.55 + 1.2) / 3)
    assert sum(counts.values()) == 3


def test_phase_summary_without_decisions_fails():
    with pytest.raises(BenchError, match="no decisions"):
        model_records.phase_summary({0.87: []})
