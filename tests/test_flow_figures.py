import shutil
from pathlib import Path

import pytest

from tools.flow_figures import STAGE, FigureError, corner_power_w, main

CASES = Path(__file__).resolve().parent / "cases" / "flow"

EXPECTED = {
    "route_violations": 3,
    "setup_slack_slow_ns": 7.8292,
    "setup_slack_fast_ns": 12.0312,
    "hold_slack_slow_ns": 0.3,
    "hold_slack_fast_ns": 0.0873,
    "power_mw": 3.35,
    "power_uw_per_column": 209.375,
}


@pytest.fixture
def work(tmp_path):
    for folder, name, case in (("logs", "5_2_route.log", "route.log"), ("reports", "6_finish.rpt", "finish.rpt")):
        (tmp_path / folder / STAGE).mkdir(parents=True)
        shutil.copy(CASES / case, tmp_path / folder / STAGE / name)
    (tmp_path / "timing").mkdir()
    for corner in ("slow", "fast"):
        shutil.copy(CASES / f"{corner}.rpt", tmp_path / "timing")
    return tmp_path


def run(work, capsys):
    status = main([str(work), "--reuse-timing"])
    out, err = capsys.readouterr()
    return status, out, err


def test_known_answer(work, capsys):
    status, out, err = run(work, capsys)
    assert status == 0, err
    printed = [line.split(" = ") for line in out.splitlines()]
    assert [name for name, _ in printed] == list(EXPECTED)
    for name, value in printed:
        assert float(value) == pytest.approx(EXPECTED[name], abs=0.006), name


@pytest.mark.parametrize("first, second", [("slow", "fast"), ("fast", "slow")])
def test_power_takes_the_higher_corner(first, second):
    text = (CASES / "finish.rpt").read_text()
    swapped = text.replace("Corner: slow", "Corner: @").replace("Corner: fast", f"Corner: {second}")
    swapped = swapped.replace("Corner: @", f"Corner: {first}")
    power = corner_power_w(swapped)
    assert power[second] == pytest.approx(3.35e-3)
    assert power[first] == pytest.approx(2.18e-3)
    assert max(power.values()) == pytest.approx(3.35e-3)


def replace(path, old, new):
    path.write_text(path.read_text().replace(old, new))


BROKEN = {
    "route log cut short": lambda work: shutil.copy(CASES / "route_cut.log", work / "logs" / STAGE / "5_2_route.log"),
    "no final report": lambda work: (work / "reports" / STAGE / "6_finish.rpt").unlink(),
    "no fast power": lambda work: replace(work / "reports" / STAGE / "6_finish.rpt", "Corner: fast", "Corner: typ"),
    "no fast timing": lambda work: (work / "timing" / "fast.rpt").unlink(),
    "slow report of the fast corner": lambda work: replace(work / "timing" / "slow.rpt", "corner slow", "corner fast"),
    "infinite slack": lambda work: replace(work / "timing" / "slow.rpt", "max 7.8292", "max INF"),
    "garbled hold slack": lambda work: replace(work / "timing" / "fast.rpt", "min 0.0873", "min 0.08.73"),
    "no hold line": lambda work: replace(work / "timing" / "fast.rpt", "worst slack min", "worst slack"),
}


@pytest.mark.parametrize("damage", BROKEN.values(), ids=BROKEN.keys())
def test_broken_report_fails(work, capsys, damage):
    damage(work)
    status, out, err = run(work, capsys)
    assert status != 0
    assert out == ""
    assert err.startswith("flow figures: ")


def test_missing_layout_fails(tmp_path, capsys):
    status = main([str(tmp_path)])
    out, err = capsys.readouterr()
    assert status != 0 and out == ""
    assert "6_final.odb" in err


def test_garbled_power_is_no_number():
    text = (CASES / "finish.rpt").read_text().replace("3.35e-03 100.0%", "nan 100.0%")
    with pytest.raises(FigureError):
        corner_power_w(text)
