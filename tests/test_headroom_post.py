import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "headroom_post.py"

DEVICES = [("gm_fc", "xmc1"), ("gm_fc", "xmq2"), ("int1", "xmct")]


def table(path, margins, lines=None):
    """A headroom table with the given margins in V, one list a copy in the order of DEVICES."""
    rows = ["# copy block device margin_v"]
    for copy, values in zip(("xzero", "xfull"), margins):
        rows += [f"{copy} {block} {device} {value}" for (block, device), value in zip(DEVICES, values)]
    path.write_text("\n".join(lines if lines is not None else rows) + "\n")
    return path


def run(path):
    return subprocess.run([sys.executable, str(POST), "--table", str(path)], capture_output=True, text=True)


def figures(output):
    found = {}
    for line in output.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_smallest_margin_and_its_device(tmp_path):
    result = run(table(tmp_path / "h.txt", [[0.120, 0.075, 0.210], [0.118, 0.061, 0.205]]))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["headroom_mv"] == pytest.approx(61.0)
    assert found["headroom_zero_mv"] == pytest.approx(75.0)
    assert found["headroom_full_mv"] == pytest.approx(61.0)
    assert "xmq2 of gm_fc in xfull" in result.stdout


def test_worst_found_in_either_copy_and_either_order(tmp_path):
    first = figures(run(table(tmp_path / "a.txt", [[0.090, 0.040, 0.210], [0.118, 0.061, 0.205]])).stdout)
    second = figures(run(table(tmp_path / "b.txt", [[0.118, 0.061, 0.205], [0.090, 0.040, 0.210]])).stdout)
    assert first["headroom_mv"] == pytest.approx(40.0)
    assert second["headroom_mv"] == pytest.approx(40.0)
    assert first["headroom_zero_mv"] == pytest.approx(40.0)
    assert second["headroom_full_mv"] == pytest.approx(40.0)


def test_negative_margin_keeps_its_sign(tmp_path):
    found = figures(run(table(tmp_path / "h.txt", [[0.120, -0.030, 0.210], [0.118, 0.061, 0.205]])).stdout)
    assert found["headroom_mv"] == pytest.approx(-30.0)


def test_missing_table_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "headroom_mv" not in result.stdout


def test_margin_that_did_not_print_fails(tmp_path):
    lines = ["# copy block device margin_v", "xzero gm_fc xmc1 0.1", "xzero gm_fc xmq2", "xfull gm_fc xmc1 0.1",
             "xfull gm_fc xmq2 0.1"]
    result = run(table(tmp_path / "h.txt", [], lines))
    assert result.returncode != 0
    assert "headroom_mv" not in result.stdout


def test_garbled_margin_fails(tmp_path):
    lines = ["xzero gm_fc xmc1 0.1", "xfull gm_fc xmc1 nan"]
    assert run(table(tmp_path / "h.txt", [], lines)).returncode != 0
    lines = ["xzero gm_fc xmc1 0.1", "xfull gm_fc xmc1 abc"]
    assert run(table(tmp_path / "g.txt", [], lines)).returncode != 0


def test_copy_missing_or_devices_unlike_fails(tmp_path):
    lines = ["xzero gm_fc xmc1 0.1", "xzero gm_fc xmq2 0.1"]
    assert run(table(tmp_path / "h.txt", [], lines)).returncode != 0
    lines = ["xzero gm_fc xmc1 0.1", "xfull gm_fc xmq2 0.1"]
    assert run(table(tmp_path / "g.txt", [], lines)).returncode != 0
