import math
import random
import subprocess
import sys
from pathlib import Path

import pytest

from tools.mismatch_record import (LIMITS, RecordError, drift_table, ratio_interval, samples, sigma_interval,
                                   unstable_share)

ROOT = Path(__file__).resolve().parents[1]


def write_sample(folder, where, seed, text, name="post.log"):
    path = folder / f"{where}_sample_{seed}"
    path.mkdir(parents=True)
    (path / name).write_text(text)


def test_sigma_interval_matches_chi_square_table():
    values = [-1.0, 1.0] * 50 + [0.0]
    sigma, low, high = sigma_interval(values)
    assert sigma == pytest.approx(math.sqrt(100 / 100))
    # chi-square quantiles for 100 degrees of freedom: 77.929 and 124.342
    assert low == pytest.approx(sigma * math.sqrt(100 / 124.342), rel=2e-3)
    assert high == pytest.approx(sigma * math.sqrt(100 / 77.929), rel=2e-3)


def test_ratio_interval_keeps_the_order():
    generator = random.Random(3)
    small = [generator.gauss(0, 1) for _ in range(200)]
    large = [2 * value for value in small]
    ratio, low, high = ratio_interval(small, large)
    assert ratio == pytest.approx(0.5)
    assert low < 0.5 < high
    assert ratio_interval(large, small)[0] == pytest.approx(2.0)


def test_unstable_share_of_a_tenth_of_a_millivolt():
    # a cell between 0 and 0.1 mV at a bridge sigma of 2.83 mV: 0.1 / (2.83 sqrt(2 pi))
    assert unstable_share([0.0, 0.0], [0.1, -0.1], 2.83) == pytest.approx(0.01410, rel=1e-3)
    assert unstable_share([0.0], [0.2], 2.83) == pytest.approx(2 * 0.01410, rel=1e-3)
    assert unstable_share([2.83], [0.1], 2.83) < unstable_share([0.0], [0.1], 2.83)


def test_samples_reads_each_seed(tmp_path):
    write_sample(tmp_path, "tt", 1, "offset_mv = 0.25\nbridge_mv = -1.5\n")
    write_sample(tmp_path, "tt", 2, "offset_mv = -0.5\n", name="run.log")
    write_sample(tmp_path, "tt_temp_0.0_vdd_1.08", 1, "offset_mv = 0.3\n")
    table = samples(tmp_path, "offset_mv")
    assert table == {"tt": {1: 0.25, 2: -0.5}, "tt_temp_0.0_vdd_1.08": {1: 0.3}}


def test_missing_figure_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "offset_mv = 0.25\n")
    write_sample(tmp_path, "tt", 2, "doAnalyses: TRAN:  Timestep too small\n")
    with pytest.raises(RecordError, match="tt_sample_2"):
        samples(tmp_path, "offset_mv")


def test_garbled_figure_fails(tmp_path):
    write_sample(tmp_path, "tt", 1, "offset_mv = 0.2.5\n")
    with pytest.raises(RecordError, match="not a number"):
        samples(tmp_path, "offset_mv")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(RecordError, match="no such run folder"):
        samples(tmp_path / "drift", "offset_mv")
    with pytest.raises(RecordError, match="no sample folders"):
        samples(tmp_path, "offset_mv")


def test_drift_is_taken_against_the_same_seed():
    reference = {1: 0.5, 2: -0.5}
    swept = {f"tt_{limit}": {1: 0.6, 2: -0.5} for limit in LIMITS}
    rows = drift_table(reference, swept, 2.83)
    assert [row[0] for row in rows] == list(LIMITS)
    assert rows[0][2] == pytest.approx(math.sqrt(0.01 / 2))
    del swept[f"tt_{LIMITS[2]}"]
    with pytest.raises(RecordError, match="no drift samples"):
        drift_table(reference, swept, 2.83)
    with pytest.raises(RecordError, match="no typical run"):
        drift_table({1: 0.5}, {f"tt_{limit}": {1: 0.6, 2: -0.5} for limit in LIMITS}, 2.83)


def sample(folder, where, seed, offset, bridge=0.0):
    write_sample(folder, where, seed, f"offset_mv = {offset}\nbridge_mv = {bridge}\n")


def test_drift_record_alone(tmp_path):
    typical = tmp_path / "tt" / "spec" / "offset"
    swept = tmp_path / "drift" / "spec" / "offset"
    for seed, (offset, bridge) in enumerate(((0.010, 2.0), (-0.010, -3.0), (0.004, 1.0)), 1):
        sample(typical, "tt", seed, offset, bridge)
        for limit in LIMITS:
            sample(swept, f"tt_{limit}", seed, offset + (0.003 if limit == LIMITS[2] else 0.0))
    result = subprocess.run([sys.executable, "-m", "tools.mismatch_record", "--drift", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "sigma 10.3 uV, mean +1.3 uV" in result.stdout
    assert f"{LIMITS[2]}: 3 seeds, drift 3.0 uV rms" in result.stdout
    assert f"{LIMITS[0]}: 3 seeds, drift 0.0 uV rms" in result.stdout
    for path in (swept / f"tt_{LIMITS[3]}_sample_2").iterdir():
        path.unlink()
    result = subprocess.run([sys.executable, "-m", "tools.mismatch_record", "--drift", str(tmp_path)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "no figure offset_mv" in result.stderr
