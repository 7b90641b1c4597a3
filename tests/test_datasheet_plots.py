import shutil
from pathlib import Path

import numpy as np
import pytest

from tools.datasheet_plots import PlotError, loop_gain, main, model_record, phase_margin, row_conversion, unity_gain

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_phase_margin_of_a_three_point_loop():
    # 0 dB halfway between 10 and 100 MHz on a linear frequency scale, where the phase is -120 deg
    unity, margin = unity_gain(*loop_gain(CASES / "int1_loop.txt"))
    assert unity == pytest.approx(55e6)
    assert margin == pytest.approx(60.0)


def test_phase_margin_wraps_as_the_deck():
    assert phase_margin(-120.0) == pytest.approx(60.0)
    assert phase_margin(10.0) == pytest.approx(-170.0)


def test_decisions_of_a_tiny_conversion():
    trace = row_conversion(CASES / "column.txt", 1.2, 1)
    # released after a falling edge, so the decimator drops the rising edge at 0.25 periods
    assert list(trace["decisions"]) == [0, -1]
    assert trace["edges"] == pytest.approx([1.25, 2.25])
    assert trace["length"] == pytest.approx(2.75)
    assert np.max(trace["x1_mv"]) == pytest.approx(18.0)


def test_missing_vector_fails():
    with pytest.raises(PlotError, match="no vector row0"):
        row_conversion(CASES / "column.txt", 1.2, 0)


def test_garbled_inputs_fail():
    with pytest.raises(PlotError, match="not a number"):
        loop_gain(CASES / "int1_loop_garbled.txt")
    with pytest.raises(PlotError, match="not JSON"):
        model_record(CASES / "model_truncated.json")


def test_run_without_inputs_fails_and_draws_nothing(tmp_path, capsys):
    run, out = tmp_path / "run", tmp_path / "doc"
    (run / "spec" / "model" / "tt").mkdir(parents=True)
    shutil.copy(CASES / "model_truncated.json", run / "spec" / "model" / "tt" / "model.json")
    assert main([str(run), "--out", str(out)]) == 1
    errors = capsys.readouterr().err
    assert "column.txt" in errors or "post.log" in errors
    assert "int1_loop.txt" in errors
    assert "not JSON" in errors
    assert not list(out.glob("*.png"))
