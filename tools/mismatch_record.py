"""Offset and bridge sigmas with their confidence intervals, and the offset drift of each die, from the runs of
`make mismatch`."""
import argparse
import math
import re
import statistics
import sys
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)$")
SAMPLE = re.compile(r"^(?P<where>.+)_sample_(?P<seed>\d+)$")
LIMITS = ("temp_0.0_vdd_1.08", "temp_0.0_vdd_1.32", "temp_85.0_vdd_1.08", "temp_85.0_vdd_1.32")


class RecordError(Exception):
    pass


def figures(folder):
    """Every 'name = number' line that the deck or its post script printed in one run folder."""
    found = {}
    for name in ("run.log", "post.log"):
        path = folder / name
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                try:
                    found[match[1]] = float(match[2])
                except ValueError:
                    raise RecordError(f"{path}: not a number in {line.strip()!r}") from None
    return found


def samples(bench_folder, figure):
    """{where: {seed: value}} for one figure over every sample folder of a bench. A sample without the figure
    fails, because a run that stopped early must not vanish from the statistics."""
    if not bench_folder.is_dir():
        raise RecordError(f"{bench_folder}: no such run folder")
    table = {}
    for folder in sorted(bench_folder.iterdir()):
        match = SAMPLE.match(folder.name)
        if not match:
            continue
        values = figures(folder)
        if figure not in values:
            raise RecordError(f"{folder}: no figure {figure}")
        table.setdefault(match["where"], {})[int(match["seed"])] = values[figure]
    if not table:
        raise RecordError(f"{bench_folder}: no sample folders")
    return table


def chi2_quantile(probability, df):
    """Wilson and Hilferty's approximation, within 0.5% of the exact quantile for df of 20 and more."""
    z = statistics.NormalDist().inv_cdf(probability)
    return df * (1 - 2 / (9 * df) + z * math.sqrt(2 / (9 * df))) ** 3


def sigma_interval(values, confidence=0.9):
    """Sample sigma and its two-sided interval, for Gaussian values."""
    count = len(values)
    if count < 3:
        raise RecordError(f"{count} samples are too few for a sigma")
    sigma = statistics.stdev(values)
    tail = (1 - confidence) / 2
    df = count - 1
    return sigma, sigma * math.sqrt(df / chi2_quantile(1 - tail, df)), sigma * math.sqrt(df / chi2_quantile(tail, df))


def ratio_interval(numerator, denominator, confidence=0.9):
    """Ratio of two independent sample sigmas, with ln(s) taken as normal of variance 1/(2(n - 1))."""
    ratio = statistics.stdev(numerator) / statistics.stdev(denominator)
    z = statistics.NormalDist().inv_cdf(1 - (1 - confidence) / 2)
    spread = z * math.sqrt(1 / (2 * (len(numerator) - 1)) + 1 / (2 * (len(denominator) - 1)))
    return ratio, ratio * math.exp(-spread), ratio * math.exp(spread)


def unstable_share(offsets, drifts, bridge_sigma):
    """Expected share of cells that lie between each die's enrolled threshold -offset and its drifted one, for
    cells drawn from a Gaussian of bridge_sigma."""
    density = statistics.NormalDist(0, bridge_sigma)
    shares = [abs(drift) * density.pdf(-offset) for offset, drift in zip(offsets, drifts)]
    return sum(shares) / len(shares)


def drift_table(reference, swept, bridge_sigma):
    """(limit, seeds, drift rms in mV, implied unstable share) for each temperature and supply limit."""
    rows = []
    for limit in LIMITS:
        where = f"tt_{limit}"
        if where not in swept:
            raise RecordError(f"no drift samples at {limit}")
        seeds = sorted(set(swept[where]) & set(reference))
        if len(seeds) != len(swept[where]):
            raise RecordError(f"{limit}: seeds {sorted(set(swept[where]) - set(reference))} have no typical run")
        drifts = [swept[where][seed] - reference[seed] for seed in seeds]
        rms = math.sqrt(sum(drift * drift for drift in drifts) / len(drifts))
        share = unstable_share([reference[seed] for seed in seeds], drifts, bridge_sigma)
        rows.append((limit, len(seeds), rms, share))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", type=Path, help="the out folder of make mismatch")
    parser.add_argument("--drift", action="store_true", help="the drift part alone, as make drift leaves it")
    args = parser.parse_args()
    top = args.folder
    if args.drift:
        try:
            offset = samples(top / "tt" / "spec" / "offset", "offset_mv")["tt"]
            bridge = samples(top / "tt" / "spec" / "offset", "bridge_mv")["tt"]
            swept = samples(top / "drift" / "spec" / "offset", "offset_mv")
            print_drift(offset, bridge, swept)
        except (OSError, RecordError) as error:
            sys.exit(f"mismatch_record: {error}")
        return
    try:
        offset = samples(top / "tt" / "spec" / "offset", "offset_mv")["tt"]
        bridge = samples(top / "tt" / "spec" / "offset", "bridge_mv")["tt"]
        cell = samples(top / "bridge" / "spec" / "bridge_cell", "bridge_mv")["tt"]
        corners = samples(top / "corners" / "spec" / "offset", "offset_mv")
        swept = samples(top / "drift" / "spec" / "offset", "offset_mv")
    except (OSError, RecordError) as error:
        sys.exit(f"mismatch_record: {error}")

    print("schematic, tt, 90% confidence intervals")
    for name, values in (("offset_mv", offset), ("bridge_mv", bridge), ("bridge_cell_mv", cell)):
        sigma, low, high = sigma_interval(list(values.values()))
        print(f"{name}: {len(values)} samples, mean {statistics.mean(values.values()):+.3f}, "
              f"sigma {sigma:.3f} ({low:.3f} to {high:.3f})")
    for name, denominator in (("same samples", bridge), ("bridge cell alone", cell)):
        ratio, low, high = ratio_interval(list(offset.values()), list(denominator.values()))
        print(f"offset ratio, {name}: {ratio:.3f} ({low:.3f} to {high:.3f})")

    print("offset of each seed at tt and at the extreme corners, mV")
    print("seed  tt      " + "  ".join(f"{where:8}" for where in sorted(corners)))
    for seed in sorted(set().union(*(set(values) for values in corners.values()))):
        cells = "  ".join(f"{corners[where].get(seed, math.nan):+8.3f}" for where in sorted(corners))
        print(f"{seed:4}  {offset.get(seed, math.nan):+7.3f} {cells}")

    print_drift(offset, bridge, swept)


def print_drift(offset, bridge, swept):
    sigma = statistics.stdev(bridge.values())
    residual = statistics.stdev(offset.values())
    print(f"residual at 27 C and 1.2 V: {len(offset)} samples, sigma {residual * 1e3:.1f} uV, "
          f"mean {statistics.mean(offset.values()) * 1e3:+.1f} uV")
    print(f"offset drift against 27 C and 1.2 V, tt process, unstable share at a bridge sigma of {sigma:.3f} mV")
    for limit, count, rms, share in drift_table(offset, swept, sigma):
        print(f"{limit}: {count} seeds, drift {rms * 1e3:.1f} uV rms, {100 * share:.2f}% unstable")


if __name__ == "__main__":
    main()
