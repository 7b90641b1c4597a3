import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bridgekey.trace import TraceError, conversions, crossings, load_wrdata, mean_between

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 50e-9


def square(time, start, stop):
    """A logic level that is high from start to stop, with 100 ps edges."""
    rise = np.clip((time - start) / 100e-12, 0, 1)
    fall = np.clip((time - stop) / 100e-12, 0, 1)
    return VDD * (rise - fall)


def column_trace(cells, enable=0.2e-6, wake=32):
    """Synthetic trace: one conversion per (row, votes, bit, dv) in cells, three idle periods between them."""
    length = enable + (wake + sum(len(votes) + 5 for _, votes, _, _ in cells)) * PERIOD
    time = np.arange(0, length, 0.05e-9)
    phase = np.mod(time, PERIOD)
    wave = {"time": time, "lclk": np.where(phase < PERIOD / 2, VDD, 0.0), "en": square(time, enable, 1)}
    wave["up"] = np.zeros_like(time)
    wave["dn"] = np.zeros_like(time)
    wave["dv"] = np.zeros_like(time)
    rst = np.full_like(time, VDD)
    edge = int(np.ceil(enable / PERIOD)) + wake
    for row, votes, bit, dv in cells:
        release, stop = edge * PERIOD - PERIOD / 2 + 1e-9, (edge + len(votes)) * PERIOD + 1e-9
        rst -= square(time, release, stop)
        wave[f"row{row}"] = square(time, release - 2 * PERIOD, stop + PERIOD)
        wave[f"key{row}"] = square(time, stop + 0.5e-9, 1) * bit
        wave["dv"] += np.where((time > release - 2 * PERIOD) & (time < stop + PERIOD), dv, 0)
        for index, vote in enumerate(votes, start=1):
            # a vote is decided at mid-period and held until the next decision
            held = square(time, (edge + index) * PERIOD - 25e-9, (edge + index) * PERIOD + 25e-9)
            wave["up" if vote > 0 else "dn"] += held if vote else 0
        edge += len(votes) + 5
    wave["rst"] = rst
    for row in range(3):
        wave.setdefault(f"row{row}", np.zeros_like(time))
        wave.setdefault(f"key{row}", np.zeros_like(time))
    return wave


def write(wave, path):
    names = list(wave)
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="")


def test_crossings_known_times_and_direction():
    time = np.linspace(0, 10, 1001)
    signal = np.where((time > 2) & (time < 7), 1.0, 0.0)
    assert crossings(time, signal, 0.5) == pytest.approx([2.005], abs=0.01)
    assert crossings(time, signal, 0.5, rising=False) == pytest.approx([7.005], abs=0.01)


def test_mean_between_known_answer():
    time = np.linspace(0, 1, 101)
    assert mean_between(time, 2 * time, 0, 1) == pytest.approx(1.0)
    assert mean_between(time, -3 + 0 * time, 0.2, 0.4) == pytest.approx(-3.0)


def test_conversion_counts_bits_and_double_sum():
    votes = [1, 0, 1, 1, -1, 1, 0, 1, 1]
    wave = column_trace([(0, votes, 1, 0.5e-3), (1, [-1, -1, 0, -1], 0, -2e-3)])
    first, second = conversions(wave, VDD, range(3))
    assert (first.row, first.cycles, first.bit) == (0, 9, 1)
    assert first.double_sum == int(np.cumsum(np.cumsum(votes))[-1])
    assert first.dv == pytest.approx(0.5e-3, rel=0.01)
    assert (second.row, second.cycles, second.bit) == (1, 4, 0)
    assert second.double_sum < 0
    assert second.dv == pytest.approx(-2e-3, rel=0.01)


def test_missing_vector_fails():
    wave = column_trace([(0, [1, 1], 1, 1e-3)])
    del wave["dn"]
    with pytest.raises(TraceError):
        conversions(wave, VDD, range(3))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "column.txt"
    path.write_text("time lclk rst\n0 0 1.2\n1e-9 0.6 nonsense\n")
    with pytest.raises(TraceError):
        load_wrdata(path)
    path.write_text("")
    with pytest.raises(TraceError):
        load_wrdata(path)


def post(tmp_path, cells, *options):
    path = tmp_path / "column.txt"
    write(column_trace(cells), path)
    done = subprocess.run([sys.executable, str(ROOT / "benches/column_post.py"), "--trace", str(path), "--vdd", str(VDD), *options],
                          capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
    return done.returncode, figures


@pytest.mark.parametrize("slow_row", [1, 2])
def test_post_takes_the_slower_half_mv_cell_in_either_order(tmp_path, slow_row):
    slow, fast = [1, 0, 1, 0, 1, 1, 0, 1, 1, 0, 1, 1], [-1, -1, 0, -1, -1]
    cells = [(0, [1, 1, 1, 1], 1, 2e-3), (1, slow if slow_row == 1 else fast, 1 if slow_row == 1 else 0, 0.5e-3),
             (2, fast if slow_row == 1 else slow, 0 if slow_row == 1 else 1, -0.5e-3)]
    code, figures = post(tmp_path, cells, "--expect", "1" + ("10" if slow_row == 1 else "01"), "--half", "1,2", "--first", "0")
    assert code == 0
    assert figures["half_mv_cycles"] == "12"
    assert figures["wrong_bits"] == "0"
    # enable at 0.2 us, wake of 32 periods from the next edge, four periods of conversion
    assert float(figures["wake_to_bit_us"]) == pytest.approx((4 + 32 + 4) * 0.05 + 0.001 - 0.2, abs=0.002)


def test_post_counts_a_wrong_bit_and_voids_wake_time(tmp_path):
    cells = [(0, [1, 1, 1, 1], 0, 2e-3), (1, [1, 1, 1, 1], 1, 0.5e-3), (2, [-1, -1, -1, -1], 0, -0.5e-3)]
    code, figures = post(tmp_path, cells, "--expect", "110", "--half", "1,2", "--first", "0")
    assert code == 0
    assert figures["wrong_bits"] == "1"
    assert figures["half_mv_wrong"] == "0"
    assert float(figures["wake_to_bit_us"]) > 5


def test_post_fails_on_an_unfinished_row(tmp_path):
    code, _ = post(tmp_path, [(0, [1, 1, 1, 1], 1, 2e-3)], "--expect", "101")
    assert code != 0
