import argparse
import dataclasses
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from bridgekey.model import ENROLMENT, PERIOD, ROWS, Loop, convert  # noqa: E402
from bridgekey.trace import TraceError, load_wrdata, value_at, vote, windows  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "bridgekey.limits.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
HALF_MV_ROW = 1
SIZE_IN = (6.4, 4.0)
DPI = 100
LARGEST_PNG = 100_000
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)$")
LOOP_FIELDS = {field.name for field in dataclasses.fields(Loop)}


class PlotError(Exception):
    pass


# READING
def read_text(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error.strerror}") from None


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise PlotError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is not finite: {text!r}")
    return value


def printed(path):
    """Every 'name = value' line of a bench log, as text until a figure is asked for."""
    found = {}
    for line in read_text(path).splitlines():
        match = FIGURE.match(line.strip())
        if match:
            found.setdefault(match[1], []).append(match[2])
    return found


def figure(figures, name, path):
    values = figures.get(name)
    if not values:
        raise PlotError(f"{path}: no figure {name}")
    if len(set(values)) > 1:
        raise PlotError(f"{path}: {name} is printed {len(values)} times with different values")
    return number(values[0], f"{path}: {name}")


def row_figures(figures, path):
    """(dV in mV, periods) of every row that a column post script printed."""
    rows = sorted(int(match[1]) for name in figures if (match := re.fullmatch(r"dv_row(\d+)_mv", name)))
    if not rows:
        raise PlotError(f"{path}: no dv_row<r>_mv figures")
    return [(figure(figures, f"dv_row{row}_mv", path), figure(figures, f"cycles_row{row}", path)) for row in rows]


def deck_vdd(path):
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", read_text(path), re.M | re.I)
    values = {number(value, f"{path}: vdd") for value in found}
    if len(values) != 1:
        raise PlotError(f"{path}: vdd is set {len(found)} times to {len(values)} values, one value expected")
    return values.pop()


def array(values, what):
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise PlotError(f"{what} is not a list of numbers") from None
    if result.ndim != 1 or not len(result) or not np.all(np.isfinite(result)):
        raise PlotError(f"{what} is not a list of finite numbers")
    return result


def model_record(path):
    """model.json of the model bench, with the parts the plots use checked and converted."""
    try:
        record = json.loads(read_text(path))
        figures = {name: number(record["figures"][name], f"{path}: {name}")
                   for name in ("systematic_offset_uv", "transistor_cycles", "model_cycles", "unstable_pct")}
        if set(record["loop"]) != LOOP_FIELDS:
            raise PlotError(f"{path}: loop fields {sorted(record['loop'])}, {sorted(LOOP_FIELDS)} expected")
        loop = Loop(**{name: tuple(array(value, f"{path}: loop {name}")) if name == "toggles"
                       else number(value, f"{path}: loop {name}") for name, value in record["loop"].items()})
        enrolment = record["conditions"][0]
        where = (number(enrolment["temp"], f"{path}: temp"), number(enrolment["vdd"], f"{path}: vdd"))
        offsets = array(enrolment["offsets"], f"{path}: enrolment offsets")
        bridge_sigma = number(record["bridge_sigma"], f"{path}: bridge_sigma")
        shares = array(record["shares"], f"{path}: shares")
    except json.JSONDecodeError as error:
        raise PlotError(f"{path}: not JSON ({error})") from None
    except (KeyError, IndexError, TypeError, AttributeError) as error:
        raise PlotError(f"{path}: {type(error).__name__} {error} in the record") from None
    if where != ENROLMENT:
        raise PlotError(f"{path}: the first condition is {where[0]:g} C and {where[1]:g} V, not enrolment")
    if bridge_sigma <= 0 or np.any((shares < 0) | (shares > 1)):
        raise PlotError(f"{path}: bridge sigma or shares out of range")
    return {"figures": figures, "loop": loop, "offsets": offsets, "bridge_sigma": bridge_sigma, "shares": shares}


def model_cell_dv(path):
    """dV of the model bench's 2 mV cell on transistors, in mV."""
    found = re.findall(r"^model: 2 mV cell, dV (\S+) mV", read_text(path), re.M)
    if len(found) != 1:
        raise PlotError(f"{path}: {len(found)} lines give the 2 mV cell's dV, one expected")
    return number(found[0], f"{path}: the 2 mV cell's dV")


# CONVERSION OF THE 0.5 MV CELL
def row_conversion(path, vdd, row):
    """X1, X2 and the decisions of the first conversion of one row, in periods from its release."""
    try:
        wave = load_wrdata(path)
        missing = [name for name in ("lclk", "rst", "up", "dn", f"row{row}", "x1", "x2") if name not in wave]
        if missing:
            raise PlotError(f"{path}: no vector {', '.join(missing)}")
        half = vdd / 2
        for start, stop, edges in windows(wave, vdd):
            if value_at(wave["time"], wave[f"row{row}"], (start + stop) / 2) > half:
                break
        else:
            raise PlotError(f"{path}: row {row} never completes a conversion")
        decisions = np.array([vote(wave, edge, half) for edge in edges], dtype=int)
    except TraceError as error:
        raise PlotError(str(error)) from None
    if not len(decisions):
        raise PlotError(f"{path}: no lclk edge in row {row}'s conversion")
    time = wave["time"]
    inside = (time >= start) & (time <= stop)
    return {"periods": (time[inside] - start) / PERIOD, "x1_mv": wave["x1"][inside] * 1e3,
            "x2_mv": wave["x2"][inside] * 1e3, "edges": (edges - start) / PERIOD, "decisions": decisions,
            "length": (stop - start) / PERIOD}


# INT1 LOOP GAIN
def loop_gain(path):
    """Frequency, gain (dB) and phase (deg) of the int1_loop.txt that frontend_loops writes."""
    lines = read_text(path).splitlines()
    if not lines or lines[0].split() != ["frequency", "loop_db", "loop_deg"]:
        raise PlotError(f"{path}: the first line must name frequency loop_db loop_deg")
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise PlotError(f"{path}:{index}: {len(words)} values, 3 expected")
        rows.append([number(word, f"{path}:{index}") for word in words])
    if len(rows) < 2:
        raise PlotError(f"{path}: fewer than two frequencies")
    frequency, gain, phase = np.array(rows).T
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: the frequencies do not rise")
    return frequency, gain, phase


def phase_margin(phase):
    """Phase margin from the loop phase at unity gain, wrapped as the frontend_loops deck does."""
    return phase + 180 - 360 * (phase > 0)


def unity_gain(frequency, gain_db, phase_deg):
    """(frequency, phase margin) where the gain first falls through 0 dB. Gain and phase are interpolated
    linearly in frequency, as ngspice's meas does, so the margin matches the deck's own figure."""
    falls = np.flatnonzero((gain_db[:-1] > 0) & (gain_db[1:] <= 0))
    if not len(falls):
        raise PlotError("the loop gain never falls through 0 dB")
    i = falls[0]
    share = gain_db[i] / (gain_db[i] - gain_db[i + 1])
    unity = frequency[i] + share * (frequency[i + 1] - frequency[i])
    phase = phase_deg[i] + share * (phase_deg[i + 1] - phase_deg[i])
    return unity, phase_margin(phase)


# PLOTS
def new_figure(rows=1, **options):
    return plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, layout="constrained", **options)


def save(plot, path):
    plot.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(plot)
    size = path.stat().st_size
    if size > LARGEST_PNG:
        raise PlotError(f"{path} is {size} bytes, more than {LARGEST_PNG}")


def conversion_half_mv(run, out):
    folder = run / "spec" / "column" / "tt"
    figures = printed(folder / "post.log")
    cycles = figure(figures, f"cycles_row{HALF_MV_ROW}", folder / "post.log")
    dv = figure(figures, f"dv_row{HALF_MV_ROW}_mv", folder / "post.log")
    trace = row_conversion(folder / "column.txt", deck_vdd(folder / "run.sp"), HALF_MV_ROW)
    if len(trace["decisions"]) != cycles:
        raise PlotError(f"{folder}: {len(trace['decisions'])} decisions in the trace, post.log counts {cycles:g}")

    plot, (states, votes) = new_figure(2, sharex=True, height_ratios=(3, 1))
    states.plot(trace["periods"], trace["x1_mv"], label="X1")
    states.plot(trace["periods"], trace["x2_mv"], label="X2")
    states.set_ylabel("differential (mV)")
    states.legend(loc="best")
    states.grid(alpha=0.3)
    states.set_title(f"Conversion of a {dv:+.2f} mV cell at tt, schematic with extracted Gm and int1",
                     fontsize=10)
    votes.stem(trace["edges"], trace["decisions"], basefmt="k-")
    votes.set_ylim(-1.5, 1.5)
    votes.set_yticks([-1, 0, 1], ["DN", "0", "UP"])
    votes.set_xlim(0, trace["length"])
    votes.set_xlabel("periods from the release of the integrators (50 ns)")
    votes.set_ylabel("decision")
    votes.grid(alpha=0.3)
    save(plot, out / "conversion_half_mv.png")

    c1 = np.cumsum(trace["decisions"])
    return (f"conversion_half_mv: tt, row {HALF_MV_ROW}, dV {dv:+.4f} mV, {len(trace['decisions'])} periods, "
            f"decisions {' '.join(f'{d:+d}' if d else '0' for d in trace['decisions'])}, c1 {c1[-1]:+d}, "
            f"c2 {np.cumsum(c1)[-1]:+d}, X1 peak {np.abs(trace['x1_mv']).max():.1f} mV, "
            f"X2 peak {np.abs(trace['x2_mv']).max():.1f} mV")


def int1_loop(run, out):
    curves = {}
    for corner in CORNERS:
        folder = run / "spec" / "frontend_loops" / corner
        frequency, gain, phase = loop_gain(folder / "int1_loop.txt")
        try:
            unity, margin = unity_gain(frequency, gain, phase)
        except PlotError as error:
            raise PlotError(f"{folder / 'int1_loop.txt'}: {error}") from None
        reference = figure(printed(folder / "run.log"), "int1_pm_deg", folder / "run.log")
        if abs(margin - reference) > 0.05:
            raise PlotError(f"{folder}: phase margin {margin:.3f} deg from int1_loop.txt, "
                            f"{reference:.3f} deg in run.log")
        curves[corner] = (frequency, gain, phase, unity, margin)

    plot, (gains, phases) = new_figure(2, sharex=True)
    for corner, (frequency, gain, phase, unity, margin) in curves.items():
        shown = frequency >= 1e5
        colour = COLOURS[corner]
        # The deck's phase is wrapped to +-180 deg, which would draw a jump above the unity-gain frequency.
        unwrapped = np.unwrap(phase[shown], period=360)
        gains.semilogx(frequency[shown], gain[shown], color=colour,
                       label=f"{corner}: PM {margin:.1f} deg at {unity / 1e6:.0f} MHz")
        phases.semilogx(frequency[shown], unwrapped, color=colour)
        gains.plot(unity, 0, "o", color=colour, markersize=4)
        phases.plot(unity, np.interp(unity, frequency[shown], unwrapped), "o", color=colour, markersize=4)
    gains.axhline(0, color="k", linewidth=0.8)
    phases.axhline(-180, color="k", linewidth=0.8)
    gains.set_ylabel("gain (dB)")
    gains.legend(loc="lower left", fontsize=8)
    gains.set_title("int1 differential loop gain, extracted layout", fontsize=10)
    phases.set_ylabel("phase (deg)")
    phases.set_xlabel("frequency (Hz)")
    for axes in (gains, phases):
        axes.grid(alpha=0.3, which="both")
    save(plot, out / "int1_loop.png")

    return "int1_loop: " + ", ".join(f"{corner} {margin:.1f} deg at {unity / 1e6:.1f} MHz"
                                     for corner, (_, _, _, unity, margin) in curves.items())


def offset_samples(run, name):
    bench = run / "spec" / "offset"
    folders = sorted(folder for folder in bench.glob("tt_sample_*") if folder.is_dir())
    if not folders:
        raise PlotError(f"{bench}: no tt_sample_<n> folders")
    return np.array([figure(printed(folder / "post.log"), name, folder / "post.log") for folder in folders])


def offset_histogram(run, out):
    offsets = offset_samples(run, "offset_mv") * 1e3
    bridges = offset_samples(run, "bridge_mv")
    if len(offsets) < 3:
        raise PlotError(f"{run}: {len(offsets)} offset samples are too few for a sigma")
    model = model_record(run / "spec" / "model" / "tt" / "model.json")
    copies = model["offsets"] * 1e6
    bridge_sigma = model["bridge_sigma"] * 1e3
    offset_sigma, copies_sigma, samples_bridge_sigma = (np.std(values, ddof=1) for values in (offsets, copies, bridges))

    plot, (left, right) = plt.subplots(1, 2, figsize=SIZE_IN, dpi=DPI, layout="constrained")
    span = max(np.abs(offsets).max(), np.abs(copies).max()) * 1.05
    bins = np.linspace(-span, span, 17)
    left.hist(offsets, bins=bins, density=True, histtype="stepfilled", alpha=0.4,
              label=f"{len(offsets)} samples, extracted\nfront end, {offset_sigma:.1f} uV")
    left.hist(copies, bins=bins, density=True, histtype="step", linewidth=1.5,
              label=f"{len(copies)} chopped front-end copies,\nextracted Gm and int1, {copies_sigma:.1f} uV")
    left.set_title("Chopped readout's residual offset at tt", fontsize=10)
    left.set_xlabel("input-referred residual offset (uV)")
    left.set_ylabel("density (1/uV)")
    left.legend(loc="upper left", fontsize=7)

    span = max(np.abs(bridges).max(), 4 * bridge_sigma)
    right.hist(bridges, bins=np.linspace(-span, span, 17), density=True, histtype="stepfilled", alpha=0.4,
               label=f"{len(bridges)} samples, schematic\nbridge cell, {samples_bridge_sigma:.2f} mV")
    curve = np.linspace(-span, span, 201)
    right.plot(curve, np.exp(-0.5 * (curve / bridge_sigma) ** 2) / (bridge_sigma * math.sqrt(2 * math.pi)),
               label=f"model bench, schematic\nbridge copies, {bridge_sigma:.2f} mV")
    right.set_title("Bridge output at tt", fontsize=10)
    right.set_xlabel("bridge output dV (mV)")
    right.set_ylabel("density (1/mV)")
    right.legend(loc="upper left", fontsize=7)
    for axes in (left, right):
        axes.set_ylim(0, axes.get_ylim()[1] * 1.45)
        axes.grid(alpha=0.3)
    save(plot, out / "offset_histogram.png")

    return (f"offset_histogram: residual sigma {offset_sigma:.2f} uV (mean {offsets.mean():+.2f} uV) over "
            f"{len(offsets)} samples, model front-end copies {copies_sigma:.2f} uV (mean {copies.mean():+.2f} uV) over "
            f"{len(copies)}, bridge sigma {samples_bridge_sigma:.4f} mV over {len(bridges)} samples, "
            f"model bridge sigma {bridge_sigma:.4f} mV")


def spec_limit(limits, name):
    for spec in limits.get("spec", []):
        if spec.get("name") == name:
            return number(spec.get("max"), f"{LIMITS}: max of {name}")
    raise PlotError(f"{LIMITS}: no spec {name}")


def unstable_bits(run, out):
    try:
        limits = tomllib.loads(read_text(LIMITS))
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{LIMITS}: {error}") from None
    limit, stretch = spec_limit(limits, "unstable_bits"), spec_limit(limits, "unstable_bits_typical")
    shares = [model_record(run / "spec" / "model" / corner / "model.json")["shares"] * 100 for corner in CORNERS]

    plot, axes = new_figure()
    axes.boxplot(shares, positions=range(len(CORNERS)), widths=0.4, showmeans=True, whis=(0, 100),
                 meanprops={"marker": "D", "markerfacecolor": "k", "markeredgecolor": "k", "markersize": 5},
                 medianprops={"color": "0.4"})
    for position, (corner, values) in enumerate(zip(CORNERS, shares)):
        spread = np.linspace(-0.12, 0.12, len(values)) if len(values) > 1 else np.zeros(1)
        axes.plot(position + 0.35 + spread, values, ".", color=COLOURS[corner], alpha=0.7)
    axes.axhline(limit, color="tab:red", linestyle="--", label=f"limit {limit:g}%")
    axes.hlines(stretch, -0.45, 0.6, color="tab:orange", linestyle=":", label=f"tt stretch {stretch:g}%")
    axes.plot([], [], "D", color="k", markersize=5, label="mean")
    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.3)
    axes.set_ylim(0, max(limit, max(values.max() for values in shares)) * 1.3)
    axes.set_xlabel("process corner")
    axes.set_ylabel("unstable bits (% of 320)")
    axes.set_title("Unstable bits of each modelled die, model", fontsize=10)
    axes.legend(loc="upper right", fontsize=8, ncol=3)
    axes.grid(alpha=0.3, axis="y")
    save(plot, out / "unstable_bits.png")

    return "unstable_bits: " + ", ".join(
        f"{corner} mean {values.mean():.3f}% worst {values.max():.3f}% over {len(values)} dies"
        for corner, values in zip(CORNERS, shares))


def cycles_vs_input(run, out):
    inputs_mv = np.linspace(-6, 6, 2401)
    curves, points = {}, {}
    for corner in CORNERS:
        folder = run / "spec" / "model" / corner
        model = model_record(folder / "model.json")
        offset_mv = model["figures"]["systematic_offset_uv"] * 1e-3
        _, periods = convert((inputs_mv + offset_mv) * 1e-3, model["loop"])
        curves[corner] = (periods, model["loop"], offset_mv)
        cell_dv = model_cell_dv(folder / "command.log")
        cell_periods = int(convert([(cell_dv + offset_mv) * 1e-3], model["loop"])[1][0])
        if cell_periods != model["figures"]["model_cycles"]:
            raise PlotError(f"{folder}: the model gives {cell_periods} periods for the 2 mV cell, the bench "
                            f"{model['figures']['model_cycles']:g}")
        column = run / "spec" / "column" / corner / "post.log"
        points[corner] = {"column": row_figures(printed(column), column),
                          "model bench": [(cell_dv, model["figures"]["transistor_cycles"])]}
    word = run / "spec" / "column_word" / "tt" / "post.log"
    points["tt"]["column_word"] = row_figures(printed(word), word)
    if len(points["tt"]["column_word"]) != ROWS:
        raise PlotError(f"{word}: {len(points['tt']['column_word'])} rows, {ROWS} expected")

    plot, axes = new_figure()
    markers = {"column": "o", "column_word": "s", "model bench": "^"}
    for corner, (periods, _, _) in curves.items():
        axes.plot(inputs_mv, periods, color=COLOURS[corner], linewidth=1, drawstyle="steps-mid",
                  label=f"model, {corner}")
    for corner, benches in points.items():
        for bench, pairs in benches.items():
            dv, cycles = np.array(pairs).T
            axes.plot(dv, cycles, markers[bench], color=COLOURS[corner], markerfacecolor="none", markersize=5)
    for bench, marker in markers.items():
        axes.plot([], [], marker, color="k", markerfacecolor="none", markersize=5, label=f"transistors, {bench}")
    axes.set_yscale("log", base=2)
    axes.set_yticks([2, 4, 8, 16, 32, 64, 128], ["2", "4", "8", "16", "32", "64", "128"])
    axes.set_xlim(-6, 6)
    axes.set_xlabel("cell input dV (mV)")
    axes.set_ylabel("periods to decision")
    axes.set_title("Periods to decision, model and schematic with extracted Gm and int1", fontsize=10)
    axes.legend(loc="upper right", fontsize=7, ncol=2)
    axes.grid(alpha=0.3, which="both")
    save(plot, out / "cycles_vs_input.png")

    summary = []
    for corner, (_, loop, offset_mv) in curves.items():
        at = {dv: int(convert([(dv + offset_mv) * 1e-3], loop)[1][0]) for dv in (-2.0, -0.5, 0.5, 2.0)}
        pairs = [pair for bench in points[corner].values() for pair in bench]
        model_at = convert([(dv + offset_mv) * 1e-3 for dv, _ in pairs], loop)[1]
        worst = max(abs(int(model) - round(cycles)) for model, (_, cycles) in zip(model_at, pairs))
        summary.append(f"{corner} model {at[-2.0]}/{at[-0.5]}/{at[0.5]}/{at[2.0]} periods at -2/-0.5/+0.5/+2 mV, "
                       f"{len(pairs)} transistor points, largest difference from the model {worst} periods")
    return "cycles_vs_input: " + ", ".join(summary)


PLOTS = (conversion_half_mv, int1_loop, offset_histogram, unstable_bits, cycles_vs_input)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The datasheet's plots from a sign-off run folder.")
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "bridgekey")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder of the PNG files")
    args = parser.parse_args(argv)
    if not (args.run / "spec").is_dir():
        print(f"datasheet plots: {args.run} holds no spec folder", file=sys.stderr)
        return 1
    args.out.mkdir(parents=True, exist_ok=True)

    # Every plot is tried, so one missing bench still leaves the others drawn, and the run then fails.
    failed = 0
    for plot in PLOTS:
        try:
            print(plot(args.run, args.out), flush=True)
        except PlotError as error:
            plt.close("all")
            print(f"datasheet plots: {plot.__name__}: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
