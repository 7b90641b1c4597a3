import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "headroom_post.py"
sys.path.insert(0, str(ROOT / "benches"))

from headroom_post import LISTED, NAMED, devices  # noqa: E402

CELLS = ROOT / "cells"


def schematic_netlist():
    """The two cells as the schematic deck holds them."""
    return "".join((CELLS / f"{cell}.spice").read_text() for cell in NAMED)


def extracted_netlist(path):
    """The two cells as an extraction gives them: every named device split into two fingers with new names, the
    second with drain and source swapped, and a dummy that matches nothing."""
    lines, fingers = [], {}
    for cell in NAMED:
        lines.append(f".subckt {cell} vdd vss")
        for index, (name, (kind, drain, gate, source)) in enumerate(sorted(devices(CELLS / f"{cell}.spice",
                                                                                  cell).items())):
            first, second = f"x{2 * index}", f"x{2 * index + 1}"
            lines.append(f"{first.upper()} {drain} {gate} {source} vdd {kind} w=1u l=1u")
            lines.append(f"{second.upper()} {source} {gate} {drain} vdd {kind} w=1u l=1u")
            fingers[cell, name] = (first, second)
        lines += ["X999 tail tail tail vdd sg13_lv_pmos w=1u l=1u", ".ends"]
    path.write_text("\n".join(lines) + "\n")
    return fingers


def listing(path, margins):
    """An ngspice 'show all : vsat' listing of {(copy, instance, device, kind): margin}, three devices a block and
    names cut as ngspice cuts them."""
    entries = [(f"n.{copy}.{instance}.{device}.n{kind}"[:LISTED], value)
               for (copy, instance, device, kind), value in margins.items()]
    entries.append(("v.xz.vg", None))
    blocks = [" PSP103VA: A simulator independent device loaded with OSDI"]
    for start in range(0, len(entries), 3):
        chunk = entries[start:start + 3]
        blocks.append("     device " + "".join(f"{name:>22}" for name, _ in chunk))
        blocks.append("      model " + "".join(f"{'psp':>22}" for _ in chunk))
        blocks.append("       vsat " + "".join(f"{'?????????' if value is None else value:>22}" for _, value in chunk))
        blocks.append("")
    path.write_text("\n".join(blocks) + "\n")


def margins_for(simulated, worst=None, value=0.2):
    """A margin for every device of both copies; worst maps (copy, cell, simulated device) to a smaller one."""
    found = {}
    for copy in ("xz", "xf"):
        for cell, instance in (("gm_fc", "xgm"), ("int1", "xint1")):
            for device, (kind, *_) in simulated[cell].items():
                found[copy, instance, device, kind] = (worst or {}).get((copy, cell, device), value)
    return found


def run(show, netlist):
    return subprocess.run([sys.executable, str(POST), "--show", str(show), "--netlist", str(netlist)],
                          capture_output=True, text=True)


def figures(output):
    return {name: float(value) for name, value in (line.split(" = ") for line in output.splitlines() if " = " in line)}


def simulated_of(netlist):
    return {cell: devices(netlist, cell) for cell in NAMED}


def test_known_answer_on_the_schematic(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_netlist())
    simulated = simulated_of(netlist)
    listing(tmp_path / "show.txt", margins_for(simulated, {("xf", "gm_fc", "xmq2"): 0.061,
                                                          ("xz", "int1", "xmct"): 0.075}))
    result = run(tmp_path / "show.txt", netlist)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["headroom_mv"] == pytest.approx(61.0)
    assert found["headroom_full_mv"] == pytest.approx(61.0)
    assert found["headroom_zero_mv"] == pytest.approx(75.0)
    assert "xmq2 of gm_fc at full scale" in result.stdout


@pytest.mark.parametrize("first, second", [("xz", "xf"), ("xf", "xz")])
def test_worst_found_in_either_copy(tmp_path, first, second):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_netlist())
    simulated = simulated_of(netlist)
    listing(tmp_path / "show.txt", margins_for(simulated, {(first, "gm_fc", "xmc1"): 0.040,
                                                          (second, "gm_fc", "xmc2"): 0.055}))
    found = figures(run(tmp_path / "show.txt", netlist).stdout)
    assert found["headroom_mv"] == pytest.approx(40.0)
    assert found[f"headroom_{'zero' if first == 'xz' else 'full'}_mv"] == pytest.approx(40.0)
    assert found[f"headroom_{'zero' if second == 'xz' else 'full'}_mv"] == pytest.approx(55.0)


def test_negative_margin_keeps_its_sign(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_netlist())
    listing(tmp_path / "show.txt", margins_for(simulated_of(netlist), {("xz", "gm_fc", "xml1"): -0.030}))
    assert figures(run(tmp_path / "show.txt", netlist).stdout)["headroom_mv"] == pytest.approx(-30.0)


def test_extracted_fingers_map_to_their_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    fingers = extracted_netlist(netlist)
    simulated = simulated_of(netlist)
    # the swapped finger of int1's tail sets the margin; a dummy on tail nets belongs to no named device
    worst = {("xf", "int1", fingers["int1", "xmt"][1]): 0.052, ("xz", "gm_fc", "x999"): -0.5}
    listing(tmp_path / "show.txt", margins_for(simulated, worst))
    result = run(tmp_path / "show.txt", netlist)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["headroom_mv"] == pytest.approx(52.0)
    assert "xmt of int1 at full scale" in result.stdout


def test_missing_listing_or_netlist_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_netlist())
    listing(tmp_path / "show.txt", margins_for(simulated_of(netlist)))
    assert run(tmp_path / "absent.txt", netlist).returncode != 0
    assert run(tmp_path / "show.txt", tmp_path / "absent.spice").returncode != 0


def test_device_without_margin_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_netlist())
    margins = margins_for(simulated_of(netlist))
    del margins["xf", "xint1", "xmo2", "sg13_lv_pmos"]
    listing(tmp_path / "show.txt", margins)
    result = run(tmp_path / "show.txt", netlist)
    assert result.returncode != 0 and "headroom_mv" not in result.stdout
    margins["xf", "xint1", "xmo2", "sg13_lv_pmos"] = None
    listing(tmp_path / "garbled.txt", margins)
    assert run(tmp_path / "garbled.txt", netlist).returncode != 0


def test_netlist_without_a_named_device_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_netlist().replace("\nxmq2 ", "\nxmq9 ").replace("outn bp ln vdd", "outn bp lx vdd"))
    listing(tmp_path / "show.txt", margins_for(simulated_of(netlist)))
    result = run(tmp_path / "show.txt", netlist)
    assert result.returncode != 0 and "xmq2" in result.stderr
