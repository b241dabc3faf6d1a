import pytest

from scripts import sample_figures

NAMES = ("low_error_pct", "mid_error_pct")


def write_sample(folder, number, text):
    path = folder / f"tt_sample_{number}"
    path.mkdir()
    (path / "run.log").write_text(text)


def test_last_value_wins(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("low_error_pct = 9\nlow_error_pct      =  7.4e-01 at= 1e-3\nlow_error_pct = 0.74\nmid_error_pct = -1.5e0\n")
    assert sample_figures.read_log(log, NAMES) == {"low_error_pct": 0.74, "mid_error_pct": -1.5}


def test_missing_and_garbled_fail(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("low_error_pct = 0.74\n")
    with pytest.raises(ValueError, match="mid_error_pct"):
        sample_figures.read_log(log, NAMES)
    log.write_text("low_error_pct = 0.74\nmid_error_pct = nan\n")
    with pytest.raises(ValueError, match="not a number"):
        sample_figures.read_log(log, NAMES)
    with pytest.raises(OSError):
        sample_figures.read_log(tmp_path / "absent.log", NAMES)


def test_samples_in_order_of_number(tmp_path):
    for number, low in ((2, -1.0), (10, 3.0), (1, 2.0)):
        write_sample(tmp_path, number, f"low_error_pct = {low}\nmid_error_pct = 0\n")
    with pytest.raises(ValueError, match="not 1 to 3"):
        sample_figures.read_samples(tmp_path, NAMES)
    for number in range(3, 10):
        write_sample(tmp_path, number, "low_error_pct = 0\nmid_error_pct = 0\n")
    samples = sample_figures.read_samples(tmp_path, NAMES)
    assert samples["low_error_pct"][:2] == [2.0, -1.0] and samples["low_error_pct"][9] == 3.0


def test_no_samples_fail(tmp_path):
    with pytest.raises(ValueError, match="no tt_sample"):
        sample_figures.read_samples(tmp_path, NAMES)


def test_mean_sigma_known_answer():
    mean, sigma = sample_figures.mean_sigma([1.0, 3.0])
    assert mean == 2.0 and sigma == pytest.approx(1.4142136)
    with pytest.raises(ValueError):
        sample_figures.mean_sigma([1.0])
