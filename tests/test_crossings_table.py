import subprocess
import sys
from pathlib import Path

import pytest

from tools.crossings_table import BENCHES, CASES, GarbledError, report

ROOT = Path(__file__).resolve().parents[1]
LIMITS = [ROOT / "signoff" / "bridgekey.limits.toml", ROOT / "signoff" / "bridgekey.toml"]

GOOD = {
    "column": ("row 0: dv +2.0000 mV bit 1 expected 1 cycles 5 c2 +12\n"
               "row 1: dv +0.4900 mV bit 1 expected 1 cycles 10 c2 +3\n"
               "row 2: dv -0.4900 mV bit 0 expected 0 cycles 11 c2 -2\n"
               "wrong_bits = 0\nhalf_mv_wrong = 0\nhalf_mv_cycles = 11\nwake_to_bit_us = 1.8500\n",
               "active_mw = 8.700000e-01\n"),
    "offset": ("offset_mv = 0.0000\nufs_mv = 3.9374\nb1_mv = 90.186\nbridge_mv = 0.0000\n", ""),
    "frontend_loops": ("", "int1_ugf_hz         =  7.950567e+07\nint1_pm_deg = 8.8896760000e+01\n"
                           "int1_cmfb_pm_deg = 6.4149900000e+01\ngm_cmfb_pm_deg = 6.4129700000e+01\n"),
    "int2_loops": ("", "int2_pm_deg = 7.03e+01\nint2_cmfb_pm_deg = 7.94e+01\n"),
    "powerdown": ("", "idd_ua = 2.800000e-01\n"),
    "chopper": ("", "gap_min_ns = 3.350000e-01\ndelay_max_ns = 8.070000e-01\nstraight_ok = 1\n"
                    "residual_fc = 1.500000e-08\n"),
    "headroom": ("smallest margin: 61.5 mV, xmc1 of gm_fc at full scale\nheadroom_mv = 61.51\n", ""),
}


VERDICTS = {
    "column": ("resolve_half_mv", "resolve_half_mv_cycles", "wake_to_bit", "function_corners", "active_power"),
    "offset": (),
    "frontend_loops": ("int1_pm", "int1_cmfb_pm", "gm_cmfb_pm"),
    "int2_loops": ("int2_pm", "int2_cmfb_pm"),
    "powerdown": ("powerdown_current",),
    "chopper": ("chop_gap", "chop_delay", "chop_straight"),
    "headroom": ("headroom",),
}


def make_runs(root, logs=GOOD, status="met on the schematic"):
    """A run folder for every case and bench, as signoff sim leaves them, with (post.log, run.log) texts, and
    the output of signoff sim beside it."""
    for case, *_ in CASES:
        for bench in BENCHES:
            lines = [f"row {name}, {status}: 1 (at most 2) at corner" for name in VERDICTS[bench]]
            (root / f"{case}.{bench}.log").write_text("\n".join(lines + ["Not a sign-off."]) + "\n")
            folder = root / f"{case}.{bench}" / "spec" / bench / "corner"
            folder.mkdir(parents=True)
            post, run = logs[bench]
            (folder / "run.log").write_text("Note: Simulation executed from .control section\n" + run)
            if post:
                (folder / "post.log").write_text(post)
    return root


def cell(text, bench, case, figure):
    """The entry of one table at the row of a case and the column of a figure."""
    block = text.split(f"{bench}\n\n", 1)[1].split("\n\n", 1)[0].splitlines()
    header = block[1].split()
    row = next(line.split() for line in block if line.startswith(case + " "))
    # process and passives are one entry that holds a space, as do VDD and temperature
    return row[header.index(figure) + 3]


def test_known_answer(tmp_path):
    text, gaps, misses = report(make_runs(tmp_path), LIMITS)
    assert gaps == [] and misses == []
    assert cell(text, "column", "ss_hot", "half_mv_cycles") == "11"
    assert cell(text, "column", "ff_wcs", "active_mw") == "0.87"
    assert cell(text, "frontend_loops", "ff_low", "int1_pm_deg") == "88.9"
    assert cell(text, "powerdown", "ss_bcs", "idd_ua") == "0.28"
    assert "max 2 (tt)" in text and "min 55" in text
    assert "+0.4900" in text.split("column cells", 1)[1]
    assert cell(text, "powerdown", "ff_cold", "Rows") == "1"
    assert "no row" in text.split("offset", 1)[1].split("frontend_loops", 1)[0]
    assert cell(text, "headroom", "ss_hot", "headroom_mv") == "61.51"


def test_verdict_lines(tmp_path):
    text, gaps, misses = report(make_runs(tmp_path, status="missed on the schematic"), LIMITS)
    assert gaps == []
    assert "ss_hot.column: row wake_to_bit missed on the schematic" in misses
    assert "int2_pm missed, int2_cmfb_pm missed" in text


@pytest.mark.parametrize("bench, logs, figure, value, limit", [
    ("powerdown", ("", "idd_ua = 1.5\n"), "idd_ua", "1.5", "max 1"),
    ("headroom", ("headroom_mv = 42\n", ""), "headroom_mv", "42", "min 50"),
])
def test_missed_limit_is_listed(tmp_path, bench, logs, figure, value, limit):
    text, gaps, misses = report(make_runs(tmp_path, dict(GOOD, **{bench: logs})), LIMITS)
    assert gaps == []
    assert len(misses) == len(CASES) and f"{figure} = {value}, limit {limit}" in misses[0]
    assert cell(text, bench, "ss_cold", figure) == f"**{value}**"


def test_worst_of_repeated_figure(tmp_path):
    logs = dict(GOOD, int2_loops=("", "int2_pm_deg = 70\nint2_pm_deg = 50\nint2_cmfb_pm_deg = 79\n"))
    text, _, misses = report(make_runs(tmp_path, logs), LIMITS)
    assert cell(text, "int2_loops", "ss_cold", "int2_pm_deg") == "**50**"
    assert any("int2_pm_deg = 50" in miss for miss in misses)


def test_missing_run_and_figure(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "ff_wcs.int2_loops.log").unlink()
    for path in (tmp_path / "ff_cold.offset").rglob("*"):
        if path.is_file():
            path.unlink()
    (tmp_path / "ss_bcs.column" / "spec" / "column" / "corner" / "post.log").write_text("column_post: rows [2] never "
                                                                                     "finished a conversion\n")
    text, gaps, _ = report(tmp_path, LIMITS)
    assert any("ff_cold" in gap and "run.log" in gap for gap in gaps)
    assert any(gap == "ss_bcs.column: wrong_bits not printed" for gap in gaps)
    assert cell(text, "column", "ss_bcs", "wrong_bits") == "missing"
    assert any("ff_wcs.int2_loops.log" in gap for gap in gaps)
    result = subprocess.run([sys.executable, "-m", "tools.crossings_table", str(tmp_path), "--limits", *map(str, LIMITS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "wrong_bits not printed" in result.stderr


def test_absent_folder_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "tools.crossings_table", str(tmp_path / "none"),
                             "--limits", *map(str, LIMITS)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "no such run folder" in result.stderr


@pytest.mark.parametrize("value", ["failed", "nan", "1.2.3"])
def test_garbled_figure_fails(tmp_path, value):
    logs = dict(GOOD, powerdown=("", f"idd_ua = {value}\n"))
    with pytest.raises(GarbledError):
        report(make_runs(tmp_path, logs), LIMITS)
    result = subprocess.run([sys.executable, "-m", "tools.crossings_table", str(tmp_path), "--limits", *map(str, LIMITS)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""


def test_row_values_of_their_own_add_a_folder(tmp_path):
    make_runs(tmp_path)
    for case, *_ in CASES:
        folder = tmp_path / f"{case}.column" / "spec" / "column" / "corner_chop_mode_0"
        folder.mkdir()
        (folder / "run.log").write_text("wrong_bits = 1\n")
        (folder / "post.log").write_text("row 1: dv +0.5100 mV bit 0 expected 1 cycles 12 c2 -1\n")
    text, gaps, misses = report(tmp_path, LIMITS)
    assert gaps == []
    assert cell(text, "column", "ss_cold", "wrong_bits") == "**1**"
    assert any("ss_cold.column: wrong_bits = 1" in miss for miss in misses)
    cells = text.split("column cells", 1)[1]
    assert "corner_chop_mode_0" in cells and "+0.5100" in cells and "+0.4900" in cells


def test_measured_stretch_row_is_no_miss(tmp_path):
    make_runs(tmp_path)
    for case, *_ in CASES:
        path = tmp_path / f"{case}.chopper.log"
        path.write_text(path.read_text() + "row chop_residual, measured on the schematic: 1.5e-08 fC at corner\n")
    text, gaps, misses = report(tmp_path, LIMITS)
    assert gaps == [] and misses == []
    assert cell(text, "chopper", "ff_cold", "Rows") == "4"

