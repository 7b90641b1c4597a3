import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bridgekey.loop import Chop, Loop, states
from bridgekey.trace import vote, windows

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "offset_post.py"
VDD = 1.2
PERIOD = 50e-9
STEP = 0.1e-9


def level(time, start, stop):
    """High from start to stop, with 100 ps edges."""
    return VDD * (np.clip((time - start) / 100e-12, 0, 1) - np.clip((time - stop) / 100e-12, 0, 1))


def offset_trace(offset_mv, full_scale_mv, x1_start, bridge_mv, b1=0.1, counts=(16, 12), wake=4, gap=4, step_mv=2.0,
                 gm_offset_mv=0.0, fall_kick=0.0, input_mv=0.0):
    """Phase A at input_mv and phase B step_mv above it, with the votes and X1 of the behavioural loop of a readout
    that has the given offset, u_fs, X1 step and X1 start error at the release, and a Gm offset that a chopper
    toggling at every rising edge moves. fall_kick pulls X1 towards zero by that fraction at every falling edge
    within a conversion and decays in 1 ns, like the upset that the circuit's X1 shows after each fall."""
    loop = Loop(b1=b1)
    length = (wake + counts[0] + gap + counts[1] + 2) * PERIOD
    time = np.arange(0, length, STEP)
    wave = {"time": time, "lclk": np.where(np.mod(time, PERIOD) < PERIOD / 2, VDD, 0.0)}
    for name in ("up", "dn", "x1", "dv"):
        wave[name] = np.zeros_like(time)
    wave["rst"] = np.full_like(time, VDD)
    wave["bridge"] = np.full_like(time, bridge_mv * 1e-3)
    sign = np.where(np.floor(time / PERIOD) % 2 == 0, 1.0, -1.0)
    edge = wake
    for count, level_mv in zip(counts, (input_mv, input_mv + step_mv)):
        # released 1 ns after the falling edge before the starting edge, where the loop's period 1 starts
        origin = edge * PERIOD - PERIOD / 2
        release, stop = origin + 1e-9, (edge + count) * PERIOD + 1e-9
        u = (level_mv + offset_mv) / full_scale_mv
        gm = gm_offset_mv / full_scale_mv
        start_sign = int(np.interp(release, time, sign))
        chop = Chop(toggles=(0.5,), release=(release - origin) / PERIOD, start=start_sign)
        votes = states(u, loop, count, x1_start=x1_start, offset=gm, chop=chop)[2]
        wave["rst"] -= level(time, release, stop)
        x1 = x1_start + b1 * u * (time - release) / PERIOD
        x1 += b1 * gm * np.cumsum(np.where(time > release, sign, 0.0)) * STEP / PERIOD
        for index, previous in enumerate(np.concatenate(([0], votes[:-1])), start=1):
            # the DAC pulse of the previous vote, while CLK is high
            pulse = (edge + index - 1) * PERIOD + 1e-9
            x1 -= b1 * previous * np.clip((time - pulse) / (PERIOD / 2 - 1e-9), 0, 1)
        settled = x1.copy()
        for index in range(1, count + 1):
            fall = (edge + index) * PERIOD - PERIOD / 2
            later = time >= fall
            x1[later] -= fall_kick * np.interp(fall, time, settled) * np.exp(-(time[later] - fall) / 1e-9)
        wave["x1"] = np.where((time > release) & (time < stop), x1, wave["x1"])
        wave["dv"] = np.where(time > release - 2 * PERIOD, level_mv * 1e-3, wave["dv"])
        for index, vote in enumerate(votes, start=1):
            # decided at the comparator edge in mid-period and held across the next lclk edge
            decided = (edge + index) * PERIOD - PERIOD / 2
            if vote:
                wave["up" if vote > 0 else "dn"] += level(time, decided, decided + PERIOD)
        edge += count + gap
    return wave


def write(wave, path):
    names = list(wave)
    np.savetxt(path, np.column_stack([wave[name] for name in names]), header=" ".join(names), comments="")


def run(path):
    return subprocess.run([sys.executable, str(POST), "--trace", str(path), "--vdd", str(VDD)],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


def test_known_offset_full_scale_and_bridge(tmp_path):
    path = tmp_path / "offset.txt"
    write(offset_trace(offset_mv=0.6, full_scale_mv=4.0, x1_start=0.0, bridge_mv=-3.2), path)
    found = figures(run(path))
    assert found["offset_mv"] == pytest.approx(0.6, abs=0.005)
    assert found["ufs_mv"] == pytest.approx(4.0, rel=0.005)
    assert found["b1_mv"] == pytest.approx(100, rel=0.01)
    assert found["bridge_mv"] == pytest.approx(-3.2, abs=1e-6)
    assert found["x1_start_mv"] == pytest.approx(0.0, abs=0.03)
    # with no start error the stop rule flips just above the input that cancels the offset
    assert found["stop_threshold_mv"] == pytest.approx(-0.6, abs=0.01)


def test_chopped_gm_offset_stays_out_of_the_offset(tmp_path):
    for gm_offset_mv in (1.4, -1.4):
        path = tmp_path / "offset.txt"
        write(offset_trace(offset_mv=0.02, full_scale_mv=4.0, x1_start=0.0, bridge_mv=0.0, gm_offset_mv=gm_offset_mv),
              path)
        found = figures(run(path))
        assert found["offset_mv"] == pytest.approx(0.02, abs=0.005)
        assert found["ufs_mv"] == pytest.approx(4.0, rel=0.005)


def test_negative_offset_and_other_full_scale(tmp_path):
    path = tmp_path / "offset.txt"
    write(offset_trace(offset_mv=-1.1, full_scale_mv=5.0, x1_start=0.0, bridge_mv=2.5, b1=0.113), path)
    found = figures(run(path))
    assert found["offset_mv"] == pytest.approx(-1.1, abs=0.005)
    assert found["ufs_mv"] == pytest.approx(5.0, rel=0.005)
    assert found["b1_mv"] == pytest.approx(113, rel=0.01)
    assert found["bridge_mv"] == pytest.approx(2.5, abs=1e-6)
    assert found["stop_threshold_mv"] == pytest.approx(1.1, abs=0.01)


def test_start_error_is_measured_and_kept_out_of_the_offset(tmp_path):
    path = tmp_path / "offset.txt"
    write(offset_trace(offset_mv=0.6, full_scale_mv=4.0, x1_start=0.02, bridge_mv=0.0), path)
    found = figures(run(path))
    assert found["x1_start_mv"] == pytest.approx(20.0, abs=0.03)
    assert found["offset_mv"] == pytest.approx(0.6, abs=0.005)
    # X1 starting high favours a 1, so the flip moves below -offset
    assert found["stop_threshold_mv"] < -0.6 - 0.01


@pytest.mark.parametrize("offset_mv, input_mv, full_scale_mv, b1, x1_start, gm_offset_mv",
                         [(-0.055, 0.02, 4.6, 0.127, -0.0035, 0.8), (0.028, 0.0, 3.9, 0.083, 0.0045, -0.8)])
def test_dac_pulse_between_the_last_reads(tmp_path, offset_mv, input_mv, full_scale_mv, b1, x1_start, gm_offset_mv):
    # the start error makes phase A's last vote but one a pulse, and X1 is upset after every fall
    wave = offset_trace(offset_mv=offset_mv, full_scale_mv=full_scale_mv, x1_start=x1_start, bridge_mv=0.0, b1=b1,
                        counts=(8, 8), gm_offset_mv=gm_offset_mv, fall_kick=0.1, input_mv=input_mv)
    edges = next(windows(wave, VDD))[2]
    assert [vote(wave, edge, VDD / 2) for edge in edges[-2:]] == [np.sign(x1_start), -np.sign(x1_start)]
    path = tmp_path / "offset.txt"
    write(wave, path)
    found = figures(run(path))
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=0.0005)
    assert found["ufs_mv"] == pytest.approx(full_scale_mv, rel=0.002)
    assert found["b1_mv"] == pytest.approx(b1 * 1e3, rel=0.002)


def test_votes_alternating_with_the_chop_in_phase_b(tmp_path):
    wave = offset_trace(offset_mv=0.012, full_scale_mv=4.4, x1_start=0.0, bridge_mv=0.0, b1=0.092, counts=(8, 8),
                        gm_offset_mv=1.1, fall_kick=0.1)
    edges = list(windows(wave, VDD))[1][2]
    assert [vote(wave, edge, VDD / 2) for edge in edges] == [1, 0] * 4
    path = tmp_path / "offset.txt"
    write(wave, path)
    found = figures(run(path))
    assert found["offset_mv"] == pytest.approx(0.012, abs=0.0005)
    assert found["ufs_mv"] == pytest.approx(4.4, rel=0.002)
    assert found["b1_mv"] == pytest.approx(92, rel=0.002)


def test_x1_off_its_ramp_fails(tmp_path):
    wave = offset_trace(offset_mv=0.6, full_scale_mv=4.0, x1_start=0.0, bridge_mv=0.0)
    wave["x1"] = np.where(wave["time"] > 10 * PERIOD + 10e-9, wave["x1"] + 0.02, wave["x1"])
    path = tmp_path / "offset.txt"
    write(wave, path)
    result = run(path)
    assert result.returncode != 0
    assert "ramp" in result.stderr


def test_missing_trace_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "offset_post" in result.stderr


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "offset.txt"
    write(offset_trace(offset_mv=0.6, full_scale_mv=4.0, x1_start=0.0, bridge_mv=0.0), path)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = lines[len(lines) // 2].replace(" ", " nan? ", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "offset_post" in result.stderr


def test_missing_vector_fails(tmp_path):
    wave = offset_trace(offset_mv=0.6, full_scale_mv=4.0, x1_start=0.0, bridge_mv=0.0)
    del wave["x1"]
    path = tmp_path / "offset.txt"
    write(wave, path)
    result = run(path)
    assert result.returncode != 0
    assert "x1" in result.stderr


def test_trace_cut_before_phase_b_fails(tmp_path):
    wave = offset_trace(offset_mv=0.6, full_scale_mv=4.0, x1_start=0.0, bridge_mv=0.0)
    keep = wave["time"] < (4 + 16 + 3) * PERIOD
    path = tmp_path / "offset.txt"
    write({name: values[keep] for name, values in wave.items()}, path)
    result = run(path)
    assert result.returncode != 0
    assert "conversions" in result.stderr
