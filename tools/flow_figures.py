import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STAGE = Path("ihp-sg13g2") / "bridgekey_ctrl" / "base"
COLUMNS = 16
TIMEOUT_S = 600

# CORNERS
# Liberty of each corner, and the scale on the flow's nominal extraction (max RC at slow, min RC at fast).
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}


class FigureError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) > 1e6:
        raise FigureError(f"{what} is out of range: {text!r}")
    return value


# DETAILED ROUTE
# Antenna repair can route again, so the last count of the log is the final one, and the step must have ended.
def route_violations(log):
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", log, re.M)
    if not counts:
        raise FigureError("the detailed-route log has no violation count")
    if not re.search(r"^Elapsed time:", log, re.M):
        raise FigureError("the detailed-route log did not reach its end")
    return int(counts[-1])


# SLACK
def corner_slacks(report, corner):
    named = re.findall(r"^corner (\S+)\s*$", report, re.M)
    if named != [corner]:
        raise FigureError(f"the timing report does not name the {corner} corner alone: {named}")
    slacks = {}
    for side, figure in (("max", "setup"), ("min", "hold")):
        found = re.findall(rf"^worst slack {side} (\S+)\s*$", report, re.M)
        if len(found) != 1:
            raise FigureError(f"{corner} timing report has {len(found)} worst {side} slack lines")
        slacks[figure] = number(found[0], f"{corner} {figure} slack")
    return slacks


# POWER
# The final report times every corner of the flow, each under "Corner: NAME" with OpenSTA's report_power table.
def corner_power_w(report):
    sections = report.split("finish report_power")
    if len(sections) != 2:
        raise FigureError("the final report has no single report_power section")
    section = sections[1].split("\n=====")[0]
    power = {}
    for match in re.finditer(r"^Corner: (\S+)\s*$(.*?)^Total((?:\s+\S+){4})", section, re.M | re.S):
        corner, total = match.group(1), match.group(3).split()[3]
        if corner in power:
            raise FigureError(f"the final report gives power twice for the {corner} corner")
        power[corner] = number(total, f"{corner} total power")
    if set(power) != set(CORNERS):
        raise FigureError(f"the final report gives power for {sorted(power)}, not for {sorted(CORNERS)}")
    return power


def figures(route_log, final_report, timing_reports):
    slacks = {corner: corner_slacks(read(path), corner) for corner, path in timing_reports.items()}
    if set(slacks) != set(CORNERS):
        raise FigureError(f"timing reports for {sorted(slacks)}, not for {sorted(CORNERS)}")

    # The worse of the two corners, from OpenSTA's default activity: 0.1 transitions a clock period on each
    # input, carried through the logic, with the clock at 20 MHz. The fast corner (1.32 V, -40 C) is the higher.
    power_mw = max(corner_power_w(read(final_report)).values()) * 1e3

    return [
        ("route_violations", route_violations(read(route_log))),
        ("setup_slack_slow_ns", slacks["slow"]["setup"]),
        ("setup_slack_fast_ns", slacks["fast"]["setup"]),
        ("hold_slack_slow_ns", slacks["slow"]["hold"]),
        ("hold_slack_fast_ns", slacks["fast"]["hold"]),
        ("power_mw", round(power_mw, 4)),
        ("power_uw_per_column", round(power_mw / COLUMNS * 1e3, 2)),
    ]


# TIMING SESSIONS
def run_timing(work, timing):
    odb = work / "results" / STAGE / "6_final.odb"
    if not odb.is_file():
        raise FigureError(f"{odb} is missing: run the flow first")
    if "FLOW_HOME" not in os.environ:
        raise FigureError("FLOW_HOME must name the flow folder of OpenROAD-flow-scripts")
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    timing.mkdir(parents=True, exist_ok=True)
    for corner, (library, scale) in CORNERS.items():
        env = dict(os.environ,
                   CORNER=corner,
                   CORNER_LIBRARY=str(platform / "lib" / library),
                   CORNER_SPEF=str(timing / f"{corner}.spef"),
                   RC_SCALE=str(scale),
                   RCX_RULES=str(platform / "rcx_patterns.rules"),
                   FINAL_ODB=str(odb),
                   CTRL_SDC_FILE=str(ROOT / "flow" / "constraint.sdc"))
        command = ["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1", str(ROOT / "flow" / "slack.tcl")]
        try:
            result = subprocess.run(command, env=env, cwd=timing, capture_output=True, text=True,
                                    timeout=TIMEOUT_S)
        except (OSError, subprocess.TimeoutExpired) as error:
            raise FigureError(f"the {corner} timing session did not run: {error}") from None
        report = result.stdout + result.stderr
        (timing / f"{corner}.rpt").write_text(report)
        if result.returncode != 0 or re.search(r"^\[ERROR", report, re.M):
            raise FigureError(f"the {corner} timing session failed, see {timing / f'{corner}.rpt'}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the control logic's flow run.")
    parser.add_argument("work", nargs="?", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--reuse-timing", action="store_true",
                        help="read the timing reports already in WORK/timing instead of timing the layout again")
    args = parser.parse_args(argv)

    work = args.work.resolve()
    timing = work / "timing"
    try:
        if not args.reuse_timing:
            run_timing(work, timing)
        lines = figures(work / "logs" / STAGE / "5_2_route.log",
                        work / "reports" / STAGE / "6_finish.rpt",
                        {corner: timing / f"{corner}.rpt" for corner in CORNERS})
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in lines:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
