import pytest

from scripts import transfer_fit

LEVELS = transfer_fit.LEVELS


def write(path, pairs):
    path.write_text("".join(f"{x} {y}\n" for x, y in pairs))
    return path


def test_ideal_line_has_no_error():
    slope_error, deviation, offset = transfer_fit.fit([(x, 0.25 * x + 0.002) for x in LEVELS])
    assert slope_error == pytest.approx(0, abs=1e-9)
    assert deviation == pytest.approx(0, abs=1e-9)
    assert offset == pytest.approx(0.002)


@pytest.mark.parametrize("gain, expected", [(0.2475, -1.0), (0.2525, 1.0), (0.125, -50.0)])
def test_slope_error_sign_and_size(gain, expected):
    slope_error, _, _ = transfer_fit.fit([(x, gain * x) for x in LEVELS])
    assert slope_error == pytest.approx(expected)


@pytest.mark.parametrize("bent", [0, len(LEVELS) - 1])
def test_deviation_found_at_either_end(bent):
    points = [(x, 0.25 * x + (0.001625 if index == bent else 0)) for index, x in enumerate(LEVELS)]
    _, deviation, _ = transfer_fit.fit(points)
    # a 1.625 mV step on one point of nine leaves 8/9 of it off the refitted line at worst
    assert 0.3 < deviation < 0.5


def test_reads_points_file(tmp_path):
    path = write(tmp_path / "points.txt", [(x, 0.25 * x) for x in LEVELS])
    assert len(transfer_fit.read_points(path)) == 9


def test_missing_level_fails(tmp_path):
    path = write(tmp_path / "points.txt", [(x, 0.25 * x) for x in LEVELS[:-1]])
    with pytest.raises(ValueError, match="levels"):
        transfer_fit.read_points(path)


def test_failed_measure_fails(tmp_path):
    path = write(tmp_path / "points.txt", [(x, -1 if x == 0.65 else 0.25 * x) for x in LEVELS])
    with pytest.raises(ValueError, match="no held value"):
        transfer_fit.read_points(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "points.txt"
    path.write_text("0.26 0.065 extra\n")
    with pytest.raises(ValueError, match="expected"):
        transfer_fit.read_points(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        transfer_fit.read_points(tmp_path / "absent.txt")
