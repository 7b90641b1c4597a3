import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
CELL = re.compile(r"^row (\d+): dv (\S+) mV bit (\d) expected (\d) cycles (\d+) c2 (\S+)$")
VERDICT = re.compile(r"^row (\w+), ([\w ]+): (.*)$")

# CROSSINGS
# name, process, vdd, temp, passives
CASES = (
    ("ss_cold", "ss", 1.08, 0, "wcs"),
    ("ss_hot", "ss", 1.08, 85, "wcs"),
    ("ff_low", "ff", 1.08, 85, "bcs"),
    ("ff_cold", "ff", 1.32, 0, "bcs"),
    ("ss_bcs", "ss", 1.08, 0, "bcs"),
    ("ff_wcs", "ff", 1.32, 85, "wcs"),
)

# FIGURES JUDGED BY EACH BENCH
BENCHES = {
    "column": ("wrong_bits", "half_mv_wrong", "half_mv_cycles", "wake_to_bit_us", "active_mw"),
    "offset": ("offset_mv", "ufs_mv", "b1_mv", "bridge_mv"),
    "frontend_loops": ("int1_pm_deg", "int1_cmfb_pm_deg", "gm_cmfb_pm_deg"),
    "int2_loops": ("int2_pm_deg", "int2_cmfb_pm_deg"),
    "powerdown": ("idd_ua",),
    "chopper": ("gap_min_ns", "delay_max_ns", "straight_ok", "residual_fc"),
    "headroom": ("headroom_mv",),
}


class RecordError(Exception):
    pass


class GarbledError(RecordError):
    pass


def run_folders(root, case, bench):
    """The corner folders of a run; signoff names each after the corner and any --at values, and a row with values
    of its own (CHOP low, a temperature) adds a folder beside the plain one."""
    spec = root / f"{case}.{bench}" / "spec" / bench
    if not spec.is_dir():
        raise RecordError(f"{spec}: no such run folder")
    folders = sorted(folder for folder in spec.iterdir() if folder.is_dir())
    if not folders:
        raise RecordError(f"{spec}: no corner folder")
    return folders


def read_run(folder, wanted):
    """Values of the wanted figures and the per-cell lines from run.log and post.log. A wanted figure printed
    with anything but a finite number stops the table, because the deck or its script went wrong."""
    if not (folder / "run.log").exists():
        raise RecordError(f"{folder}: no run.log")
    values, cells = {}, []
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            line = line.strip()
            cell = CELL.match(line)
            if cell:
                cells.append((int(cell[1]), float(cell[2]), int(cell[3]), int(cell[4]), int(cell[5])))
                continue
            match = FIGURE.match(line)
            if not match or match[1] not in wanted:
                continue
            try:
                value = float(match[2])
            except ValueError:
                raise GarbledError(f"{path}: not a number in {line!r}") from None
            if not math.isfinite(value):
                raise GarbledError(f"{path}: {line!r} is not finite")
            values.setdefault(match[1], []).append(value)
    return values, cells


def limits(paths):
    """{figure: [(min, max, tt_only)]} from the rows of the given configurations that judge a single run."""
    found = {}
    for row in (row for path in paths for row in tomllib.loads(Path(path).read_text()).get("spec", [])):
        if row.get("stretch") or row.get("samples"):
            continue
        found.setdefault(row["figure"], []).append((row.get("min"), row.get("max"), row.get("corners") == ["tt"]))
    return found


def limit_text(rows):
    parts = []
    for low, high, tt_only in rows:
        text = " ".join(f"{word} {value:g}" for word, value in (("min", low), ("max", high)) if value is not None)
        parts.append(f"{text} (tt)" if tt_only else text)
    return ", ".join(parts)


def missed(value, rows):
    return any((low is not None and value < low) or (high is not None and value > high) for low, high, _ in rows)


def worst(values, rows):
    """The printed value that lies furthest toward the limit's wrong side."""
    if any(low is not None for low, _, _ in rows):
        return min(values)
    return max(values)


def number(value):
    value += 0.0  # prints -0.0 as 0
    return f"{value:.4g}" if abs(value) < 1e5 else f"{value:.3e}"


def table(header, rows):
    """An RST simple table."""
    widths = [max(len(row[column]) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return "\n".join([rule, line(header), rule] + [line(row) for row in rows] + [rule])


def verdicts(path):
    """(row, status) from the 'row NAME, STATUS: ...' lines that signoff sim printed for one run."""
    if not path.exists():
        raise RecordError(f"{path}: no output of signoff sim")
    return [(match[1], match[2]) for match in map(VERDICT.match, path.read_text(errors="replace").splitlines())
            if match]


def passed(status):
    """A row met, or one with no limit (a stretch row that is only measured)."""
    return status.startswith("met") or status.startswith("measured")


def verdict_text(rows):
    """Rows that are not met by name, the met ones by count. Offset runs with --samples 0 judge no row."""
    if not rows:
        return "no row"
    met = sum(passed(status) for _, status in rows)
    words = [f"{name} {status.split(' on the ')[0]}" for name, status in rows if not passed(status)]
    return ", ".join(words + [f"{met} met"] * bool(met))


def report(root, limits_paths):
    """The tables as text, the inputs that are missing and the limits that are missed."""
    bounds = limits(limits_paths)
    gaps, misses, parts, cells = [], [], [], []
    for bench, figures in BENCHES.items():
        header = ["Crossing", "Process", "VDD", "Temp"] + list(figures) + ["Rows"]
        rows = [["Limit", "", "", ""] + [limit_text(bounds.get(f"{bench}.{figure}", [])) for figure in figures]
                + [""]]
        for case, process, vdd, temp, passives in CASES:
            row = [case, f"{process}, {passives}", f"{vdd:.2f} V", f"{temp} C"]
            try:
                values, found = {}, []
                for folder in run_folders(root, case, bench):
                    more, cells_here = read_run(folder, figures)
                    for figure, printed in more.items():
                        values.setdefault(figure, []).extend(printed)
                    found += [(folder.name, *cell) for cell in cells_here]
                judged = verdicts(root / f"{case}.{bench}.log")
            except GarbledError:
                raise
            except RecordError as error:
                gaps.append(str(error))
                rows.append(row + ["no run"] * (len(figures) + 1))
                continue
            for figure in figures:
                if figure not in values:
                    gaps.append(f"{case}.{bench}: {figure} not printed")
                    row.append("missing")
                    continue
                bound = bounds.get(f"{bench}.{figure}", [])
                value = worst(values[figure], bound)
                if missed(value, bound):
                    misses.append(f"{case}.{bench}: {figure} = {number(value)}, limit {limit_text(bound)}")
                    row.append(f"**{number(value)}**")
                else:
                    row.append(number(value))
            misses += [f"{case}.{bench}: row {name} {status}" for name, status in judged if not passed(status)]
            rows.append(row + [verdict_text(judged)])
            cells += [[case, run, str(index), f"{dv:+.4f}", str(bit), str(expected), str(cycles)]
                      for run, index, dv, bit, expected, cycles in found]
        parts.append(f"{bench}\n\n{table(header, rows)}")
    if cells:
        parts.append("column cells\n\n" + table(["Crossing", "Run", "Row", "dV (mV)", "Bit", "Expected", "Cycles"],
                                                 cells))
    return "\n\n".join(parts) + "\n", gaps, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("runs", nargs="?", default="build/crossings", help="folder of the CASE.BENCH run folders")
    parser.add_argument("--limits", nargs="+", default=["signoff/bridgekey.limits.toml", "signoff/bridgekey.toml"],
                        help="the locked rows and the project's own")
    args = parser.parse_args()
    try:
        text, gaps, misses = report(Path(args.runs), args.limits)
    except (OSError, KeyError, RecordError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"crossings_table: {error}")
    print(text, end="")
    for problem in gaps + misses:
        print(f"crossings_table: {problem}", file=sys.stderr)
    if gaps or misses:
        sys.exit(1)


if __name__ == "__main__":
    main()
