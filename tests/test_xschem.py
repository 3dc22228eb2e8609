import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def compare(schematic, out):
    return subprocess.run([str(ROOT / "xschem" / "lvs.sh"), str(schematic), str(out)],
                          cwd=ROOT, capture_output=True, text=True)


def test_view_matches_core(tmp_path):
    done = compare(ROOT / "xschem" / "bustle_delta.sch", tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr


def test_swapped_comparator_inputs_fail(tmp_path):
    done = compare(ROOT / "tests" / "cases" / "xschem_swapped" / "bustle_delta.sch", tmp_path)
    assert done.returncode != 0
    assert "does not match" in done.stdout


def test_missing_schematic_fails(tmp_path):
    done = compare(tmp_path / "bustle_delta.sch", tmp_path / "out")
    assert done.returncode != 0
