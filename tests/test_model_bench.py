import importlib.util
import os
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


class Counter:
    """Work that sleeps and counts how many items run at once."""

    def __init__(self, delays):
        self.delays, self.now, self.most, self.lock = delays, 0, 0, threading.Lock()

    def __call__(self, item):
        with self.lock:
            self.now += 1
            self.most = max(self.most, self.now)
        time.sleep(self.delays[item])
        with self.lock:
            self.now -= 1
        return item * 10


@pytest.fixture
def quick(monkeypatch):
    monkeypatch.setattr(model_bench, "SPREAD_PAUSE", 0.01)


@pytest.mark.parametrize("delays", [[0.3, 0.2, 0.1], [0.1, 0.2, 0.3]])
def test_results_come_back_in_the_order_of_the_items(quick, monkeypatch, delays):
    monkeypatch.setattr(model_bench, "idle_cores", lambda: 8)
    work = Counter(delays)
    assert model_bench.side_by_side(work, [0, 1, 2]) == [0, 10, 20]
    assert work.most == 3


def test_a_busy_machine_runs_one_at_a_time(quick, monkeypatch):
    monkeypatch.setattr(model_bench, "idle_cores", lambda: 0)
    work = Counter([0.05] * 4)
    assert model_bench.side_by_side(work, [0, 1, 2, 3]) == [0, 10, 20, 30]
    assert work.most == 1


def test_a_failed_item_fails_the_whole(quick, monkeypatch):
    monkeypatch.setattr(model_bench, "idle_cores", lambda: 8)

    def work(item):
        if item == 1:
            raise model_bench.BenchError("item 1 failed")
        return item

    with pytest.raises(model_bench.BenchError, match="item 1"):
        model_bench.side_by_side(work, [0, 1, 2])


def test_idle_cores_leaves_out_the_runnable_tasks(tmp_path):
    cores = len(os.sched_getaffinity(0))
    loadavg = tmp_path / "loadavg"
    loadavg.write_text("7.07 5.34 2.64 3/700 12345\n")
    assert model_bench.idle_cores(loadavg) == cores - 2
    loadavg.write_text(f"7.07 5.34 2.64 {cores + 5}/700 12345\n")
    assert model_bench.idle_cores(loadavg) == -4


@pytest.mark.parametrize("text", ["", "7.07 5.34 2.64\n", "7.07 5.34 2.64 many/700 1\n"])
def test_a_garbled_loadavg_fails(tmp_path, text):
    loadavg = tmp_path / "loadavg"
    loadavg.write_text(text)
    with pytest.raises(model_bench.BenchError):
        model_bench.idle_cores(loadavg)
