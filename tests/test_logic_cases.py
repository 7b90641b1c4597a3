import json
import re
import shutil
import subprocess

import numpy as np
import pytest

from bridgekey.model import COLUMNS, ROWS, Loop, Noise, Rule, convert
from tools import logic_cases
from tools.logic_cases import (FOLDER, ROOT, Case, cases, figures, rebuild_edges, render, stop_rule,
                               vote_text)

BENCH = ROOT / "tests" / "rtl" / "bridgekey_ctrl_tb.sv"
RESULT = re.compile(r"^(\d+) passed, (\d+) failed$", re.MULTILINE)


# GENERATED FILES
def test_committed_cases_match_the_model():
    source = figures()
    rendered = {f"{case.name}.txt": render(case, source.source) for case in cases(source)}
    assert sorted(path.name for path in FOLDER.iterdir()) == sorted(rendered)
    for name, text in rendered.items():
        assert (FOLDER / name).read_text() == text, f"{name} is out of step; run python3 -m tools.logic_cases"


def test_record_of_the_model_bench_is_read(tmp_path, monkeypatch):
    record = {"loop": {**Loop().__dict__, "ufs": 3.7e-3, "x1_start": -2e-3}, "bridge_sigma": 3.1e-3,
              "conditions": [{"noise": {"white": 4e-16, "flicker": 1e-11}, "offsets": [1e-4, -2e-4, 3e-4]}]}
    path = tmp_path / "model_tt.json"
    path.write_text(json.dumps(record))
    monkeypatch.setattr(logic_cases, "FIGURES", path)
    read = figures()
    assert read.loop == Loop(ufs=3.7e-3, x1_start=-2e-3)
    assert read.noise == Noise(white=4e-16, flicker=1e-11)
    assert read.bridge_sigma == 3.1e-3
    assert read.offsets.tolist() == [1e-4, -2e-4, 3e-4]
    assert "model_tt.json" in read.source


# KNOWN ANSWERS
def test_rebuild_of_timeouts_is_132_5_us():
    periods = np.full((ROWS, COLUMNS), 128)
    assert rebuild_edges(periods, 0xffff) == 2650
    assert rebuild_edges(periods, 0xffff) * logic_cases.PERIOD_US == pytest.approx(132.5)


def test_rebuild_follows_the_slowest_enabled_column():
    periods = np.full((ROWS, COLUMNS), 4)
    assert rebuild_edges(periods, 0xffff) == 32 + 20 * 4 + 19 * 3 + 1
    periods[7, 3] = 10
    periods[:, 0] = 128
    assert rebuild_edges(periods, 0xfffe) == 170 + 6
    assert rebuild_edges(periods, 0x0001) == 2650


def test_full_scale_cells_give_four_votes_of_their_sign():
    bits, periods, votes = convert([8e-3, -8e-3], record=True)
    assert bits.tolist() == [1, 0]
    assert periods.tolist() == [4, 4]
    assert vote_text(votes[0, :4]) == "++++"
    assert vote_text(votes[1, :4]) == "----"
    case = Case("sign", 0x0001, np.tile([[1]], (ROWS, COLUMNS)), np.full((ROWS, COLUMNS), 4),
                np.tile(votes[0], (ROWS, COLUMNS, 1)), False)
    lines = render(case, "test figures").splitlines()
    assert lines[1:3] == ["enable 0001", "rebuild 170"]
    assert lines[3] == "cell 0 0 1 4 ++++"
    assert lines[-1] == "end" and len(lines) == 4 + ROWS


@pytest.mark.parametrize("votes, rule", [
    ("+0+0+", "bound"),
    ("-++++", "run"),
    ("++++", "bound and run"),
    ("0" * 128, "timeout"),
    ("+--+" * 32, "timeout"),
])
def test_stop_rules(votes, rule):
    numbers = np.array([{"+": 1, "-": -1, "0": 0}[vote] for vote in votes])
    assert stop_rule(numbers, Rule()) == rule


# BENCH ON DAMAGED CASES
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bench")
    image = folder / "bench.vvp"
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    subprocess.run(["iverilog", "-g2012", "-s", "bridgekey_ctrl_tb", "-o", str(image), str(BENCH)] + sources,
                   check=True, capture_output=True, text=True)
    return image


def run_bench(image, cases_folder):
    result = subprocess.run(["vvp", "-n", str(image), f"+cases={cases_folder}"], capture_output=True, text=True,
                            timeout=600)
    counts = RESULT.findall(result.stdout)
    assert counts, result.stdout[-2000:]
    return result.stdout, int(counts[-1][1])


def damaged_copy(tmp_path, name, edit):
    folder = tmp_path / "cases"
    shutil.copytree(FOLDER, folder)
    path = folder / f"{name}.txt"
    if edit is None:
        path.unlink()
    else:
        path.write_text(edit(path.read_text()))
    return folder


def replace_cell(text, column, row, change):
    prefix = f"cell {column} {row} "
    lines = [change(line) if line.startswith(prefix) else line for line in text.splitlines()]
    assert lines != text.splitlines()
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name, edit, message", [
    ("edges", None, "cannot open"),
    ("all", lambda text: text.replace("end\n", ""), "no end line"),
    ("masked", lambda text: text.split("\n", 1)[1], "does not say that the file is generated"),
    ("all", lambda text: replace_cell(text, 4, 9, lambda line: line[:-1] + "x"), "has vote 'x'"),
    ("edges", lambda text: replace_cell(text, 2, 2, lambda line: line + "0"), "inconsistent"),
    ("timeouts", lambda text: replace_cell(text, 7, 0, lambda line: ""), "no cell 7 0"),
])
def test_unreadable_cases_fail_the_bench(bench, tmp_path, name, edit, message):
    output, failed = run_bench(bench, damaged_copy(tmp_path, name, edit))
    assert failed > 0
    assert message in output
    assert f"failures = {failed}" in output


def test_readable_but_wrong_cases_fail_the_bench(bench, tmp_path):
    def swap_signs(line):
        head, votes = line.rsplit(" ", 1)
        return head + " " + votes.translate(str.maketrans("+-", "-+"))

    folder = damaged_copy(tmp_path, "all", lambda text: replace_cell(text, 6, 11, swap_signs))
    path = folder / "timeouts.txt"
    path.write_text(replace_cell(path.read_text(), 5, 3, lambda line: line.replace(" 0 128 ", " 1 128 ")))
    output, failed = run_bench(bench, folder)
    assert failed > 0
    assert "timeouts: column 5 row 3 bit 0, expected 1" in output
    assert re.search(r"all columns: column 6 row 11 (bit|decided)", output)
