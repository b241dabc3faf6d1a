import shutil
import subprocess
from pathlib import Path

import pytest

from scripts import decision_inputs

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def fresh_tree(target):
    """The tracked files as they stand, with no build/ folder."""
    names = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    for name in filter(None, names.decode().split("\0")):
        source = ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    return target


def build_decision(tree):
    # the sign-off command is replaced by a no-op, so only the build steps of the target run
    return subprocess.run(["make", "--no-print-directory", "decision", "SIGNOFF=true"], cwd=tree,
                          capture_output=True, text=True)


def missing_inputs(tree):
    return [path for path in decision_inputs.needed(tree, "signoff/bukvos.toml", "arbiter")
            if not (tree / path).is_file()]


def test_known_inputs(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "signoff" / "limits.toml").write_text('[[bench]]\nname = "other"\ndeck = "benches/other.sp"\n')
    (tmp_path / "signoff" / "main.toml").write_text(
        'include = "signoff/limits.toml"\n[library]\ncells = ["a", "b"]\nschematic = "spice/{cell}.sp"\n'
        '[[cell]]\nname = "b"\nlayout = "build/layout/{cell}.gds"\n'
        '[[bench]]\nname = "run"\ndeck = "benches/run.sp"\n')
    (tmp_path / "benches" / "run.sp").write_text("* run\n.include ../spice/top.sp\n.include part.sp\n")
    (tmp_path / "benches" / "part.sp").write_text(
        '* part\n.include ../build/cells.sp\n.model m d_cosim sim_args=["$ROOT/build/logic.vvp"]\n')
    (tmp_path / "benches" / "other.sp").write_text("* other\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "top.sp").write_text("* top\n")
    assert decision_inputs.needed(tmp_path, "signoff/main.toml", "run") == [
        "build/cells.sp", "build/layout/b.gds", "build/logic.vvp"]
    assert decision_inputs.needed(tmp_path, "signoff/main.toml", "other") == ["build/layout/b.gds"]
    with pytest.raises(KeyError):
        decision_inputs.needed(tmp_path, "signoff/main.toml", "absent")
    (tmp_path / "benches" / "part.sp").unlink()
    with pytest.raises(FileNotFoundError):
        decision_inputs.needed(tmp_path, "signoff/main.toml", "run")


def test_arbiter_reads_the_drawn_sampler_and_the_sequencer():
    needed = decision_inputs.needed(ROOT, "signoff/bukvos.toml", "arbiter")
    assert "build/layout/sampler.gds" in needed
    assert "build/sequencer.vvp" in needed


def test_fresh_tree_builds_what_the_decision_reads(tmp_path):
    tree = fresh_tree(tmp_path)
    assert missing_inputs(tree), "a fresh tree already holds built files"
    result = build_decision(tree)
    assert result.returncode == 0, result.stdout + result.stderr
    assert missing_inputs(tree) == []


def test_planted_missing_layout_dependency_is_caught(tmp_path):
    tree = fresh_tree(tmp_path)
    subprocess.run(["git", "apply", str(CASES / "decision_without_layout.patch")], cwd=tree, check=True)
    result = build_decision(tree)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "build/layout/sampler.gds" in missing_inputs(tree)
