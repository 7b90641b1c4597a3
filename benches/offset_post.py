"""Offset, full scale and X1 start error of one readout sample, the bridge cell's output, and the stop threshold."""
import argparse
import dataclasses
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bridgekey.loop import Loop, decide, states  # noqa: E402
from bridgekey.trace import TraceError, crossings, load_wrdata, mean_between, value_at, vote, windows  # noqa: E402

PERIOD = 50e-9
VECTORS = ("time", "lclk", "rst", "up", "dn", "x1", "dv", "bridge")
FIT_LIMIT = 1e-3     # rms misfit of X1 at the reads, volts


def ramps(phases):
    """X1's ramp a period without the DAC, and the X1 steps of the DAC pulses, in each phase.

    The reads lie just before the rising edges, after the last DAC pulse has settled and before the chop toggle,
    where the chopped Gm's triangle is at a peak. Every charge that repeats with the chop period, the triangle and
    the toggles' own included, leaves read k of a phase at

        x[k] = x0 + a k + p c[k] - b_up U[k] + b_dn D[k]

    with c[k] the chop sign, U[k] and D[k] the UP and DN pulses before read k, and a = b1 (dV + offset) / u_fs.
    Each phase's steps are fitted on its own pulses, so a holds no estimate of b1, and over reads of equal parity
    with no pulse between them a is their slope, the vote-free one. p comes from the Gm's offset and is common to
    both phases. It must be, because votes that alternate every period repeat with the chop period as well, and
    only the other phase then tells their step from p.

    phases holds (reads, votes, chop sign at the first read) for each phase.
    """
    rows = sum(len(reads) for reads, _, _ in phases)
    columns, names, row = [], [], 0
    chop = np.zeros(rows)
    for index, (reads, votes, sign) in enumerate(phases):
        span = slice(row, row + len(reads))
        k = np.arange(len(reads))
        chop[span] = sign * (-1.0) ** k
        pulses = np.concatenate(([0], votes[:-1]))
        own = [(f"x0_{index}", np.ones(len(k))), (f"a_{index}", k)]
        for pulse, name in ((1, "b_up"), (-1, "b_dn")):
            if np.any(pulses == pulse):
                own.append((f"{name}_{index}", -pulse * np.cumsum(pulses == pulse)))
        for name, values in own:
            column = np.zeros(rows)
            column[span] = values
            columns.append(column)
            names.append(name)
        row += len(reads)
    columns.append(chop)
    names.append("p")
    matrix = np.column_stack(columns)
    if rows <= len(names) or np.linalg.matrix_rank(matrix) < len(names):
        raise TraceError("the DAC pulses leave X1's ramp unknown")

    measured = np.concatenate([reads for reads, _, _ in phases])
    solution = np.linalg.lstsq(matrix, measured, rcond=None)[0]
    fit = dict(zip(names, solution))
    misses = measured - matrix @ solution
    found, row = [], 0
    for index, (reads, _, _) in enumerate(phases):
        found.append({"ramp": fit[f"a_{index}"], "misfit": np.sqrt(np.mean(misses[row:row + len(reads)] ** 2)),
                      "steps": [fit[name] for name in (f"b_up_{index}", f"b_dn_{index}") if name in fit]})
        row += len(reads)
    return found


def measure(wave, vdd, start, stop, fit=(5e-9, 20e-9), before=1.5e-9):
    """Votes, input, X1 start error and X1 reads of one conversion.

    X1 is fitted to a line over the first 20 ns, once int1 has settled from its reset and before the first chop
    toggle, and its value at the release is the start error. X1 is read just before every rising edge from the
    dropped one to the last counted one, for ramps(). The vote held at each of these edges drives the DAC pulse
    that follows it.
    """
    time, half = wave["time"], vdd / 2
    inside = (time >= start + fit[0]) & (time <= start + fit[1])
    if np.count_nonzero(inside) < 3:
        raise TraceError(f"too few points to fit X1 after the release at {start * 1e6:.3f} us")
    x1_start = np.polyfit(time[inside] - start, wave["x1"][inside], 1)[1]
    falls = crossings(time, wave["lclk"], half, rising=False)
    first = falls[falls > start]
    if not len(first):
        raise TraceError(f"no falling edge after the release at {start * 1e6:.3f} us")
    clock = crossings(time, wave["lclk"], half)
    edges = clock[(clock > start) & (clock < stop)]
    if len(edges) < 4:
        raise TraceError(f"too few lclk edges in the conversion at {start * 1e6:.3f} us")
    reads = edges - before
    votes = np.array([vote(wave, edge, half) for edge in edges], dtype=int)
    counts = np.cumsum(votes[1:])
    return {"count": len(votes) - 1, "c1": int(counts[-1]), "c2": int(np.cumsum(counts)[-1]),
            "x1_start": x1_start, "edges": edges, "reads": value_at(time, wave["x1"], reads), "votes": votes,
            "lag": (start - first[0] + PERIOD) / PERIOD,
            "dv": mean_between(time, wave["dv"], reads[0], reads[-1]) * 1e3}


def flip_input(offset, full_scale, x1_start, lag, loop):
    """Input in mV at which the stop rule's bit turns from 0 to 1, by bisection on the behavioural loop."""
    def bit(dv):
        u = (dv + offset) / full_scale
        x1 = x1_start - loop.b1 * u * lag
        return decide(states(u, loop, loop.limit, x1_start=x1)[2], loop)[0]

    low, high = -offset - full_scale, -offset + full_scale
    for _ in range(8):
        if not bit(low):
            break
        low -= full_scale
    for _ in range(8):
        if bit(high):
            break
        high += full_scale
    if bit(low) or not bit(high):
        raise TraceError("the behavioural loop gives no bit flip within 8 full scales of the offset")
    for _ in range(50):
        middle = (low + high) / 2
        low, high = (low, middle) if bit(middle) else (middle, high)
    return (low + high) / 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--trace", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "offset.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    args = parser.parse_args()
    if args.vdd <= 0:
        parser.error("the supply is unknown: set SIGNOFF_VDD or give --vdd")
    loop = Loop()
    try:
        wave = load_wrdata(args.trace)
        missing = [name for name in VECTORS if name not in wave]
        if missing:
            raise TraceError(f"vectors {missing} missing")
        found = [(start, stop) for start, stop, _ in windows(wave, args.vdd)]
        if len(found) != 2:
            raise TraceError(f"{len(found)} conversions in the trace, expected phase A and phase B")
        zero, step = (measure(wave, args.vdd, start, stop) for start, stop in found)

        # The chop divider runs on through the reset, so the phases' chop signs differ by the periods between them.
        apart = round((step["edges"][0] - zero["edges"][0]) / PERIOD)
        fits = ramps([(zero["reads"], zero["votes"], 1), (step["reads"], step["votes"], (-1) ** apart)])
        for phase, fit in zip((zero, step), fits):
            phase.update(fit)
        worst = max(zero["misfit"], step["misfit"])
        if worst > FIT_LIMIT:
            raise TraceError(f"X1 misses the fitted ramp by {worst * 1e3:.2f} mV rms, so a DAC pulse is still "
                             "settling at the reads or an edge is misplaced")
    except (OSError, TraceError) as error:
        sys.exit(f"offset_post: {error}")

    # OFFSET, FULL SCALE AND X1 STEP
    # The ramps of the two phases give X1's ramp per mV of input, and the offset is phase A's ramp over it, so b1
    # cancels. b1, the DAC pulses' own X1 step, only turns that gain into u_fs.
    gain = (step["ramp"] - zero["ramp"]) / (step["dv"] - zero["dv"])
    if gain <= 0:
        sys.exit("offset_post: phase B does not ramp above phase A, so u_fs is unknown")
    offset = zero["ramp"] / gain - zero["dv"]
    steps = step["steps"] or zero["steps"]
    if not steps:
        sys.exit("offset_post: no DAC pulse in either phase, so b1 is unknown")
    b1 = float(np.mean(steps))
    full_scale = b1 / gain
    if not (0 < full_scale < 100 and 0.01 < b1 < 1):
        sys.exit(f"offset_post: u_fs of {full_scale:.4g} mV and b1 of {b1:.4g} V are not a readout's")
    bridge = mean_between(wave["time"], wave["bridge"], found[0][0], found[0][1]) * 1e3

    # STOP THRESHOLD
    # An estimate on the behavioural loop, not a circuit result. The loop takes this sample's offset, u_fs, b1
    # and X1 start error, and the release's lag behind the loop's period as in the circuit.
    try:
        threshold = flip_input(offset, full_scale, zero["x1_start"], zero["lag"], dataclasses.replace(loop, b1=b1))
    except TraceError as error:
        sys.exit(f"offset_post: {error}")

    for name, phase in zip("AB", (zero, step)):
        plain = full_scale * phase["c2"] / (phase["count"] * (phase["count"] + 3) / 2) - phase["dv"]
        listed = ", ".join(f"{value * 1e3:.2f} mV" for value in phase["steps"]) or "none"
        print(f"phase {name}: {phase['count']} periods, c1 {phase['c1']:+d}, c2 {phase['c2']:+d}, "
              f"input {phase['dv']:+.4f} mV, X1 start {phase['x1_start'] * 1e3:+.3f} mV, "
              f"X1 ramp {phase['ramp'] * 1e3:+.4f} mV a period, DAC steps {listed}, "
              f"misfit {phase['misfit'] * 1e3:.3f} mV, offset from c2 alone {plain:+.4f} mV")
    print(f"offset_mv = {offset:.4f}")
    print(f"ufs_mv = {full_scale:.4f}")
    print(f"b1_mv = {b1 * 1e3:.3f}")
    print(f"bridge_mv = {bridge:.4f}")
    print(f"x1_start_mv = {zero['x1_start'] * 1e3:.4f}")
    print(f"stop_threshold_mv = {threshold:.4f}")


if __name__ == "__main__":
    main()
