"""Figures of the model read from the block simulations: noise, loop constants, comparator thresholds, offsets."""
import re

import numpy as np

from bridgekey.model import Loop, Noise, PERIOD
from bridgekey.trace import TraceError, crossings, mean_between, value_at


# NOISE
def read_raw(path):
    """Vectors of an ngspice ASCII rawfile with real values."""
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + number].split("\t")[2] for number in range(count)]
        values = [float(line.split()[-1]) for line in lines[lines.index("Values:") + 1:] if line.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise TraceError(f"{path}: not an ASCII rawfile ({error})") from None
    if len(values) != count * points or points < 2:
        raise TraceError(f"{path}: {len(values)} values for {count} vectors of {points} points")
    table = np.array(values).reshape(points, count)
    return {name: table[:, index] for index, name in enumerate(names)}


def noise_sources(raw):
    """Input-referred density of the bridge resistors and of the Gm's transistors, flicker parts apart, V/rtHz.

    Fails unless both the rppd resistors and the PSP transistors make noise in the run."""
    for name in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if name not in raw:
            raise TraceError(f"the noise output has no {name}")
    gain = raw["onoise_spectrum"] / raw["inoise_spectrum"]

    def group(pattern):
        names = [name for name in raw if re.fullmatch(pattern, name)]
        if not names:
            raise TraceError(f"no noise source matches {pattern}")
        return np.sqrt(sum(raw[name] ** 2 for name in names)) / gain

    sources = {
        "bridge": group(r"onoise_n\.xcell\.xr\d\.nr1"),
        "bridge_flicker": group(r"onoise_n\.xcell\.xr\d\.nr1_body 1/f noise"),
        "gm": group(r"onoise_n\.xgm\.x\w+\.nsg13_lv_[np]mos"),
        "gm_flicker": group(r"onoise_n\.xgm\.x\w+\.nsg13_lv_[np]mos_flicker"),
    }
    for name, density in sources.items():
        if not np.all(np.isfinite(density)) or density.max() <= 0:
            raise TraceError(f"the {name.replace('_', ' ')} noise is missing from the run")
    return sources


def fit_noise(frequency, density, low=10.0, high=10e6):
    """White level and flicker coefficient of S(f) = white + flicker / f, fitted in relative error."""
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 4 or not np.all(np.isfinite(density[inside])):
        raise TraceError(f"too few finite noise points between {low:g} and {high:g} Hz")
    power = density[inside] ** 2
    basis = np.column_stack((np.ones(power.size), 1 / frequency[inside])) / power[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(power.size), rcond=None)
    if white <= 0 or flicker < 0:
        raise TraceError(f"the noise spectrum is not white plus 1/f (white {white:.3g}, flicker {flicker:.3g})")
    return Noise(white=float(white), flicker=float(flicker))


# LOOP CONSTANTS
def loop_figures(wave, vdd, before=1.5e-9):
    """Loop figures from the opened loop: quiet periods give the Gm's ramp, pulse periods the DAC's step, int2's
    steps its gain, the release its start error and first period, the staircases the comparator thresholds."""
    for name in ("time", "clk", "rstb", "up", "dn", "x1", "x2", "dv", "ch1", "ch2", "staira", "stairb", "q2a", "q1a",
                 "q2b", "q1b"):
        if name not in wave:
            raise TraceError(f"vector {name} missing")
    time, half = wave["time"], vdd / 2
    rises = crossings(time, wave["clk"], half)
    falls = crossings(time, wave["clk"], half, rising=False)
    releases = crossings(time, wave["rstb"], half)
    if not len(releases):
        raise TraceError("the integrators are never released")
    release = releases[0]
    if not len(falls[falls > release]):
        raise TraceError("no falling edge after the release")
    reads = rises[rises > falls[falls > release][0]] - before
    if len(reads) < 6:
        raise TraceError(f"{len(reads)} periods after the release, at least 6 needed")
    x1 = value_at(time, wave["x1"], reads)
    x2 = value_at(time, wave["x2"], reads)

    # PERIOD TYPES
    steps, pulses, inputs, pure = [], [], [], []
    for start, stop in zip(reads[:-1], reads[1:]):
        middle = start + before + 10e-9
        up = value_at(time, wave["up"], middle) > half
        dn = value_at(time, wave["dn"], middle) > half
        ends = value_at(time, wave["dv"], np.array([start, stop]))
        steps.append(value_at(time, wave["x1"], stop) - value_at(time, wave["x1"], start))
        pulses.append(int(up) - int(dn))
        inputs.append(ends.mean())
        pure.append(np.sign(ends[0]) == np.sign(ends[1]) and abs(ends[0] - ends[1]) < 0.1 * abs(ends[0]))
    steps, pulses, inputs, pure = map(np.array, (steps, pulses, inputs, pure))
    quiet = {sign: pure & (pulses == 0) & (np.sign(inputs) == sign) for sign in (1, -1)}
    if not all(np.count_nonzero(mask) for mask in quiet.values()):
        raise TraceError("no quiet period at one of the two inputs")
    ramp = {sign: steps[mask].mean() for sign, mask in quiet.items()}
    level = {sign: inputs[mask].mean() for sign, mask in quiet.items()}
    kicks = []
    for pulse in (1, -1):
        mask = pure & (pulses == pulse)
        if not np.count_nonzero(mask):
            raise TraceError(f"no {'UP' if pulse > 0 else 'DN'} pulse period")
        kicks += [pulse * (ramp[int(np.sign(inputs[index]))] - steps[index]) for index in np.flatnonzero(mask)]
    b1 = float(np.mean(kicks))
    ufs = b1 * (level[1] - level[-1]) / (ramp[1] - ramp[-1])
    offset = float(np.mean([ramp[sign] * ufs / b1 - level[sign] for sign in (1, -1)]))

    # SECOND INTEGRATOR
    sampled = value_at(time, wave["x1"], falls[(falls > release) & (falls < reads[-1])])
    if len(sampled) != len(reads):
        raise TraceError("int2's samples and the period reads do not pair up")
    x2_steps = np.diff(np.concatenate(([0.0], x2)))
    a2 = float(np.dot(x2_steps, sampled) / np.dot(sampled, sampled))

    # RELEASE
    first = (falls[falls > release][0] - release) / PERIOD
    inside = (time >= release + 5e-9) & (time <= release + 20e-9)
    if np.count_nonzero(inside) < 3:
        raise TraceError("too few points to fit X1 after the release")
    x1_start = float(np.polyval(np.polyfit(time[inside] - release, wave["x1"][inside], 1), 0.0))

    # CHOP PHASE
    toggles = (chop_phase(time, wave["ch1"], wave["ch2"], falls[falls > release], half),)

    # COMPARATOR THRESHOLDS
    x2_threshold = staircase_threshold(wave, (("staira", "q2a"), ("stairb", "q2b")), rises, falls, half)
    x1_threshold = staircase_threshold(wave, (("staira", "q1a"), ("stairb", "q1b")), rises, falls, half)
    loop = Loop(ufs=float(ufs), b1=b1, a2=a2, k=x2_threshold / x1_threshold, vq_up=x2_threshold,
                vq_dn=x2_threshold, first=float(first), x1_start=x1_start, toggles=toggles)
    if not (0 < loop.ufs < 0.1 and 0.01 < loop.b1 < 1 and 0.05 < loop.a2 < 2 and 0.2 < loop.k < 5
            and 0 < loop.first <= 1):
        raise TraceError(f"loop figures out of any readout's range: {loop}")
    return loop, offset, x1, x2


def chop_phase(time, straight, crossed, falls, half, spread=0.02):
    """Chop toggle in periods after the preceding falling edge: each toggle is taken halfway between the edge of
    the phase that opens and that of the phase that closes."""
    edges = [np.sort(np.concatenate((crossings(time, phase, half), crossings(time, phase, half, rising=False))))
             for phase in (straight, crossed)]
    if min(len(edge) for edge in edges) < 2 or len(falls) < 2:
        raise TraceError("the chop phases do not toggle after the release")
    phases = []
    for edge in edges[0][edges[0] > falls[0]]:
        partner = edges[1][np.argmin(np.abs(edges[1] - edge))]
        toggle = (edge + partner) / 2
        before = falls[falls <= toggle]
        if abs(partner - edge) < 0.1 * PERIOD and len(before):
            phases.append((toggle - before[-1]) / PERIOD)
    if len(phases) < 2 or np.ptp(phases) > spread:
        raise TraceError(f"the chop toggles are irregular: {np.round(phases, 3).tolist()} periods after the fall")
    return float(np.mean(phases))


def staircase_threshold(wave, staircases, rises, falls, half, band=4e-3):
    """Threshold of a comparator from staircases given as (level vector, decision vector) pairs that together
    cover one range: halfway between the highest level decided low and the lowest decided high.

    Near its threshold a noiseless comparator's regeneration starts from a few microvolts, so the solver's own
    error can set a decision; an uneven stretch narrower than the band is taken at its middle."""
    time = wave["time"]
    decisions = []
    for stair, name in staircases:
        for fall in falls:
            after = rises[rises > fall]
            if not len(after):
                break
            decisions.append((value_at(time, wave[stair], fall - 5e-9),
                              value_at(time, wave[name], after[0] + 10e-9) > half))
    levels = np.array([level for level, _ in decisions])
    states = np.array([state for _, state in decisions], dtype=bool)
    names = "+".join(name for _, name in staircases)
    if not states.any() or states.all():
        raise TraceError(f"comparators {names} do not change their decision over the staircases")
    low, high = levels[~states].max(), levels[states].min()
    if low - high > band:
        raise TraceError(f"comparators {names} decide unevenly from {high * 1e3:.2f} to {low * 1e3:.2f} mV")
    return float((low + high) / 2)


# OFFSETS
def offset_nulls(table, step=1e-3):
    """Input nulls and transconductances of the copies from a two-point sweep (rows: input 0 and step)."""
    table = np.atleast_2d(np.asarray(table, dtype=float))
    if table.shape[0] != 2 or table.shape[1] < 2:
        raise TraceError(f"the offset sweep has {table.shape} values, two rows of copies expected")
    if abs(table[1, 0] - table[0, 0] - step) > 1e-6 * step:
        raise TraceError("the offset sweep's input points are not 0 and the step")
    low, high = table[0, 1:], table[1, 1:]
    gm = (high - low) / step
    if np.any(gm == 0) or np.any(np.sign(gm) != np.sign(gm[0])):
        raise TraceError("a copy's output does not follow its input")
    return -low / gm, gm


def operating_point(path, instance):
    """Node voltages of one instance, its subcircuits' nodes included, from an ngspice 'print all' listing."""
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(rf"\s*{re.escape(instance)}\.(\S+)\s*=\s*(\S+)\s*$", line)
            if match:
                try:
                    value = float(match.group(2))
                except ValueError:
                    value = np.nan
                if not np.isfinite(value):
                    raise TraceError(f"{path}: not a voltage in {line.strip()!r}")
                found[match.group(1)] = value
    if not found:
        raise TraceError(f"{path}: no node of {instance}")
    return found


def chopped_offsets(time, phase, released, charges, half):
    """Residual and own offset currents of chopped copies, from the charge each has delivered (one row a copy).

    The window is the first whole chop period after the release (the rise of `released`), read from the middle of
    the half period that follows the first toggle, so that no end of it falls on a toggle's charge. The residual is
    the mean current over that window. The own offset is half the difference between the mean currents of the
    straight half (phase high) and the crossed half, taken between the first three toggles."""
    charges = np.atleast_2d(np.asarray(charges, dtype=float))
    if charges.shape[1] != len(time) or not np.all(np.isfinite(charges)):
        raise TraceError(f"{charges.shape[1]} finite charge points a copy expected for {len(time)} times")
    releases = crossings(time, released, half)
    if not len(releases):
        raise TraceError("the copies are never released")
    edges = np.sort(np.concatenate((crossings(time, phase, half), crossings(time, phase, half, rising=False))))
    edges = edges[edges > releases[0]][:3]
    if len(edges) < 3:
        raise TraceError(f"{len(edges)} chop toggles after the release, 3 needed")
    start = (edges[0] + edges[1]) / 2
    stop = start + edges[2] - edges[0]
    if stop > time[-1]:
        raise TraceError(f"the trace ends at {time[-1] * 1e9:g} ns, before a whole chop period after the release at "
                         f"{releases[0] * 1e9:g} ns")
    straight = value_at(time, phase, start) > half
    at = np.array([value_at(time, charge, np.array([start, stop, *edges])) for charge in charges])
    residual = (at[:, 1] - at[:, 0]) / (stop - start)
    means = np.diff(at[:, 2:], axis=1) / np.diff(edges)
    own = (means[:, 0] - means[:, 1]) / 2 * (1 if straight else -1)
    return residual, own


# BRIDGE DRIFT
def bridge_drift(enrolled, evaluated):
    """The bridge copies' change of dV over the bridge voltage from enrolment to a condition, split into a scale
    common to every cell and the rms of what is left, which a cell does on its own."""
    enrolled, evaluated = np.asarray(enrolled, dtype=float), np.asarray(evaluated, dtype=float)
    if enrolled.shape != evaluated.shape or enrolled.ndim != 1 or len(enrolled) < 3 or not np.any(enrolled):
        raise TraceError(f"cannot compare bridge copies of shapes {enrolled.shape} and {evaluated.shape}")
    change = evaluated - enrolled
    scale = float(np.dot(change, enrolled) / np.dot(enrolled, enrolled))
    return scale, float(np.sqrt(np.mean((change - scale * enrolled) ** 2)))


# AGREEMENT
def vote_gap(model_votes, transistor_votes):
    """Largest difference between the model's and the transistors' running sum of decisions, up to the
    transistors' stop. A decision taken one period apart costs one count, and a wrong sign grows the gap."""
    transistor_votes = np.asarray(transistor_votes, dtype=int)
    model_votes = np.asarray(model_votes, dtype=int)
    periods = len(transistor_votes)
    if not periods or len(model_votes) < periods or np.any(np.abs(np.concatenate((model_votes, transistor_votes))) > 1):
        raise TraceError(f"cannot compare {len(model_votes)} model decisions with {periods} of the transistors")
    return int(np.max(np.abs(np.cumsum(model_votes[:periods]) - np.cumsum(transistor_votes))))
