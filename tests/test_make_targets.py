import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Targets whose runs simulate gm_fc and int1, which signoff/bridgekey.toml takes from their drawn layout.
DRAWN = ["column", "column-wait", "mismatch", "crossings", "signoff"]


def draws_first(target, makefile="Makefile"):
    """Whether a dry run of the target draws gm_fc and int1 before its first simulation."""
    result = subprocess.run(["make", "-f", makefile, "-n", "-B", target], cwd=ROOT, capture_output=True,
                            text=True, env={**os.environ, "MAKEFLAGS": ""})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    draws = [number for number, line in enumerate(lines) if re.search(r"layout/frontend\.py", line)]
    simulates = [number for number, line in enumerate(lines) if re.search(r"\bsignoff (sim|run)\b", line)]
    assert simulates, f"make {target} runs no simulation"
    return bool(draws) and draws[0] < simulates[0]


@pytest.mark.parametrize("target", DRAWN)
def test_target_draws_the_layout_before_it_simulates(target):
    assert draws_first(target), f"make {target} simulates before it draws gm_fc and int1"


def test_a_target_without_the_layout_is_caught(tmp_path):
    with open(os.path.join(ROOT, "Makefile")) as handle:
        text = handle.read()
    assert "column: rtl layout\n" in text
    makefile = tmp_path / "Makefile"
    makefile.write_text(text.replace("column: rtl layout\n", "column: rtl\n"))
    assert not draws_first("column", str(makefile))
