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


def conversions(wave, vdd):
    """(release, stop, votes, vote at the dropped edge) of every conversion, with v sampled at each lclk edge
    between release and stop."""
    half = vdd / 2
    clock = crossings(wave["time"], wave["lclk"], half)
    found = []
    for start, stop, edges in windows(wave, vdd):
        votes = np.array([vote(wave, edge, half) for edge in edges], dtype=int)
        dropped = clock[clock < start]
        found.append((start, stop, votes, vote(wave, dropped[-1], half) if len(dropped) else 0))
    return found


def measure(wave, vdd, start, stop, votes, first_vote, fit=(5e-9, 20e-9), before=1.5e-9):
    """Sums, input and X1 readings of one conversion.

    X1 is fitted to a line over the first 20 ns, once int1 has settled from its reset and before the first chop
    toggle. Its value at the release is the start error. It is read again after the first period, at the release's
    own delay after a falling edge, where the chopped Gm's offset charge is the same as at the release and only the
    dropped vote's DAC pulse has acted. At the end it is read just before the last two counted edges, where the
    DAC has settled (x1_end).
    """
    time = wave["time"]
    if not len(votes):
        raise TraceError(f"no lclk edge in the conversion at {start * 1e6:.3f} us")
    inside = (time >= start + fit[0]) & (time <= start + fit[1])
    if np.count_nonzero(inside) < 3:
        raise TraceError(f"too few points to fit X1 after the release at {start * 1e6:.3f} us")
    slope, x1_start = np.polyfit(time[inside] - start, wave["x1"][inside], 1)
    clock = crossings(time, wave["lclk"], vdd / 2)
    falls = crossings(time, wave["lclk"], vdd / 2, rising=False)
    earlier, first = falls[falls < start], falls[falls > start]
    if not len(earlier) or not len(first):
        raise TraceError(f"no falling edge on both sides of the release at {start * 1e6:.3f} us")
    delay = start - earlier[-1]
    counted = clock[(clock > start) & (clock < stop)]
    if len(counted) < 3:
        raise TraceError(f"too few lclk edges in the conversion at {start * 1e6:.3f} us")
    reads = counted[-2:] - before
    counts = np.cumsum(votes)
    return {"count": len(votes), "c1": int(counts[-1]), "c2": int(np.cumsum(counts)[-1]),
            "pulses": first_vote + int(counts[-1]) - int(votes[-1]), "first_vote": first_vote,
            "first_step": value_at(time, wave["x1"], first[0] + delay) - x1_start, "x1_start": x1_start,
            "x1_mid": value_at(time, wave["x1"], reads).mean(), "last_pulse": int(votes[-2]),
            "span": reads.mean() - start,
            "lag": (start - first[0] + PERIOD) / PERIOD, "dv": mean_between(time, wave["dv"], start, stop) * 1e3}


def normalized_input(phase, b1):
    """u from the charge balance on C1: the DAC pulses and the change of X1 against the Gm's charge.

    Only the X1 step b1 of one pulse enters, and only through the change of X1, which is about one step. The
    double sum carries an error of a few counts, so it needs far longer runs for the same precision.
    """
    return (phase["pulses"] + (x1_end(phase, b1) - phase["x1_start"]) / b1) * PERIOD / phase["span"]


def x1_end(phase, b1):
    """X1 at the falling edge between the last two counted edges, from its readings just before them. They lie on
    opposite peaks of the chopped offset's triangle, so their mean holds none of it, and half the DAC pulse of the
    last vote but one, which falls between them, is added."""
    return phase["x1_mid"] - 0.5 * b1 * phase["last_pulse"]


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
        found = conversions(wave, args.vdd)
        if len(found) != 2:
            raise TraceError(f"{len(found)} conversions in the trace, expected phase A and phase B")
        zero, step = (measure(wave, args.vdd, *conversion) for conversion in found)
    except (OSError, TraceError) as error:
        sys.exit(f"offset_post: {error}")

    # FULL SCALE, X1 STEP AND OFFSET
    # Phase B differs from phase A by its input alone, so the two give u_fs. The X1 steps of the two phases' first
    # periods, toggle and all, then give b1, which the charge balance needs in turn. Four rounds settle both.
    b1 = loop.b1
    for _ in range(4):
        difference = normalized_input(step, b1) - normalized_input(zero, b1)
        if difference <= 0:
            sys.exit("offset_post: phase B does not read above phase A, so u_fs is unknown")
        full_scale = (step["dv"] - zero["dv"]) / difference
        periods = (step["dv"] - zero["dv"]) / full_scale - step["first_vote"] + zero["first_vote"]
        b1 = (step["first_step"] - zero["first_step"]) / periods
        if not (0 < full_scale < 100 and 0.01 < b1 < 1):
            sys.exit(f"offset_post: u_fs of {full_scale:.4g} mV and b1 of {b1:.4g} V are not a readout's")
    offset = full_scale * normalized_input(zero, b1) - zero["dv"]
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
        print(f"phase {name}: {phase['count']} periods, c1 {phase['c1']:+d}, c2 {phase['c2']:+d}, "
              f"input {phase['dv']:+.4f} mV, X1 start {phase['x1_start'] * 1e3:+.3f} mV, "
              f"X1 end {x1_end(phase, b1) * 1e3:+.2f} mV, offset from c2 alone {plain:+.4f} mV")
    print(f"offset_mv = {offset:.4f}")
    print(f"ufs_mv = {full_scale:.4f}")
    print(f"b1_mv = {b1 * 1e3:.3f}")
    print(f"bridge_mv = {bridge:.4f}")
    print(f"x1_start_mv = {zero['x1_start'] * 1e3:.4f}")
    print(f"stop_threshold_mv = {threshold:.4f}")


if __name__ == "__main__":
    main()
