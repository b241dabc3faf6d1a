import numpy
import pytest

from scripts import stress

CASES = "tests/cases/stress_netlist.sp"


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = numpy.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


def found_devices():
    subcircuits, top = stress.read_netlist([open(CASES).read()])
    name, nodes, model = top[0]
    found = []
    stress.devices(subcircuits, name, nodes, model, name, found)
    return found


def test_hierarchy_names_inner_nodes():
    paths = {path: nodes for path, kind, nodes in found_devices()}
    assert paths["xdut.xleft.xm1"] == ["pzp", "xdut.xleft.g", "0", "0"]
    assert paths["xdut.xleft.xc1"] == ["pzp", "xdut.middle"]
    assert paths["xdut.xr1"] == ["xdut.middle", "pzn", "0"]
    assert "xdut.xleft.xcwire" not in paths


@pytest.mark.parametrize("gate_peak, electrode_peak, expected, where", [
    (3.4, 1.0, 3.4, "xdut.xleft.xm1"),
    (1.0, 3.6, 3.6, "bridge pzp-rectified"),
])
def test_worst_pair_in_both_orders(tmp_path, gate_peak, electrode_peak, expected, where):
    time = numpy.linspace(0, 1e-3, 5)
    vectors = {
        "time": time,
        "v(pzp)": numpy.array([0, 0.5, -electrode_peak / 2, 0.2, 0]),
        "v(pzn)": numpy.zeros(5),
        "v(xdut.xleft.g)": numpy.array([0, gate_peak, 0, 0, 0]),
        "v(xdut.middle)": numpy.zeros(5),
        "v(rectified)": numpy.full(5, electrode_peak / 2),
    }
    write_raw(tmp_path / "stress.raw", vectors)
    value, path, pair = stress.worst(found_devices(), stress.read_raw(tmp_path / "stress.raw"), stress.BRIDGE_PAIRS)
    assert value == pytest.approx(expected)
    assert path == where


def test_sign_counts_both_ways(tmp_path):
    time = numpy.linspace(0, 1e-3, 3)
    vectors = {"time": time, "v(pzp)": numpy.array([0, -2.0, 0]), "v(pzn)": numpy.zeros(3),
               "v(xdut.xleft.g)": numpy.zeros(3), "v(xdut.middle)": numpy.zeros(3), "v(rectified)": numpy.zeros(3)}
    write_raw(tmp_path / "stress.raw", vectors)
    value, _, _ = stress.worst(found_devices(), stress.read_raw(tmp_path / "stress.raw"))
    assert value == pytest.approx(2.0)


def test_missing_node_fails(tmp_path):
    vectors = {"time": numpy.zeros(2), "v(pzp)": numpy.zeros(2)}
    write_raw(tmp_path / "stress.raw", vectors)
    with pytest.raises(stress.StressError, match="no vector"):
        stress.worst(found_devices(), stress.read_raw(tmp_path / "stress.raw"))


def test_cut_raw_file_fails(tmp_path):
    vectors = {"time": numpy.zeros(4), "v(pzp)": numpy.zeros(4)}
    write_raw(tmp_path / "stress.raw", vectors)
    data = (tmp_path / "stress.raw").read_bytes()
    (tmp_path / "stress.raw").write_bytes(data[:-20])
    with pytest.raises(stress.StressError, match="numbers for"):
        stress.read_raw(tmp_path / "stress.raw")


def test_unknown_model_fails():
    subcircuits, _ = stress.read_netlist([".subckt top a\nX1 a 0 mystery\n.ends\n"])
    with pytest.raises(stress.StressError, match="mystery"):
        stress.devices(subcircuits, "xdut", ["a"], "top", "xdut", [])


def test_missing_folder_fails(tmp_path):
    with pytest.raises(stress.StressError, match="no deck"):
        stress.main(["--folder", str(tmp_path)])
