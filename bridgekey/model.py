"""Model of the readout's errors and noise: the loop with the circuit's own figures, and the key's unstable bits.

Noise is an estimate. ngspice has no periodic noise analysis and its devices are silent in transient, so the
input-referred density comes from .noise of the converting front end and is turned into one sample a period here.
"""
from dataclasses import dataclass, field

import numpy as np

from bridgekey.loop import Chop, chop_weights

PERIOD = 50e-9
COLUMNS = 16
ROWS = 20

ENROLMENT = (27.0, 1.2)
LIMITS = ((0.0, 1.08), (0.0, 1.32), (85.0, 1.08), (85.0, 1.32))

SERVICE_LIFE = 10 * 365.25 * 86400.0   # s, the longest time from enrolment to an evaluation


@dataclass(frozen=True)
class Rule:
    """The decimator of rtl/bridgekey_ctrl.sv."""
    threshold: int = 6      # stop when |c2| > threshold
    run: int = 4            # stop after this many equal nonzero decisions
    limit: int = 128        # the last counted period


@dataclass(frozen=True)
class Loop:
    """Loop figures, in volts at the Gm's input and at the integrators' outputs."""
    ufs: float = 4e-3        # input whose Gm charge over a period equals one DAC pulse
    b1: float = 0.1          # X1 step of one DAC pulse
    a2: float = 0.5          # X2 step per volt of X1
    k: float = 1.0           # X1's weight in the comparators
    vq_up: float = 0.025     # UP decides above +vq_up
    vq_dn: float = 0.025     # DN decides below -vq_dn
    first: float = 1.0       # share of a period that the Gm integrates before the first decision
    x1_start: float = 0.0    # X1 at the release
    toggles: tuple = ()      # chop toggles within a period, in periods after the fall; () for CHOP low


@dataclass(frozen=True)
class Noise:
    """Input-referred noise density, S(f) = white + flicker / f, in V2/Hz."""
    white: float = 0.0
    flicker: float = 0.0

    def per_period(self):
        """rms of the input averaged over one period."""
        return np.sqrt(self.white / (2 * PERIOD))


@dataclass(frozen=True)
class Condition:
    """Everything the model needs at one supply and temperature."""
    loop: Loop = Loop()
    noise: Noise = Noise()
    bridge_scale: float = 1.0                                  # bridge voltage against that at enrolment
    bridge_drift: float = 0.0                                  # rms change of a cell's dV against enrolment, V
    offsets: np.ndarray = field(default_factory=lambda: np.zeros(1))   # readout offset of each copy, V
    gm_offsets: np.ndarray = None   # the chopped Gm's own offset of each copy, V, which the chopper moves


# FLICKER AS DECADE PROCESSES
# 1/f noise from f_low to 1/(2T) is a sum of first-order processes one decade apart, each holding the variance of
# its decade, flicker ln 10. A process much slower than a conversion is a constant within it. Every conversion
# draws all of them afresh, since enrolment and evaluations lie far apart in time.
def flicker_processes(flicker, f_low=1 / SERVICE_LIFE, f_high=1 / (2 * PERIOD)):
    corners = 10.0 ** np.arange(np.floor(np.log10(f_low)), np.log10(f_high))
    return corners, flicker * np.log(10) * np.ones_like(corners)


class InputNoise:
    """Noise of many conversions, drawn one period at a time."""

    def __init__(self, noise, count, rng, periods):
        corners, variance = flicker_processes(noise.flicker)
        slow = corners * periods * PERIOD < 0.01
        self.rng = rng
        self.white = noise.per_period()
        self.offset = rng.standard_normal(count) * np.sqrt(variance[slow].sum())
        self.rho = np.exp(-2 * np.pi * corners[~slow] * PERIOD)
        self.sigma = np.sqrt(variance[~slow])
        self.states = rng.standard_normal((count, len(self.sigma))) * self.sigma

    def draw(self, index, share):
        """Input error averaged over a share of one period, for the conversions at index."""
        states = self.states[index]
        error = self.offset[index] + states.sum(axis=1)
        error += self.rng.standard_normal(len(index)) * self.white / np.sqrt(share)
        fresh = self.rng.standard_normal(states.shape) * self.sigma
        self.states[index] = self.rho * states + np.sqrt(1 - self.rho ** 2) * fresh
        return error


# CONVERSION
def convert(inputs, loop=Loop(), rule=Rule(), noise=Noise(), rng=None, record=False, gm_offsets=None):
    """Bits and periods to decision for an array of input voltages (dV plus the readout offset).

    Period n: the Gm adds b1 (u + e[n]) to X1 with u = input / u_fs, over a share `first` of the period in the
    first one; the DAC pulse of v[n-1] takes b1 v[n-1] away; the comparators see y = X2 + k X1; int2 then adds
    a2 X1. The decimator keeps c1 = sum v and c2 = sum c1 and stops as the RTL does.

    With the Gm chopped, its own offset (gm_offsets, V) adds b1 w[n] offset / u_fs, where w[n] is the integral of
    the chop sign over the period. The chop sign at the release is drawn for each conversion when a generator is
    given, because the divide-by-two runs freely, and is +1 otherwise.
    """
    inputs = np.asarray(inputs, dtype=float)
    shape = inputs.shape
    count = inputs.size
    noisy = bool(noise.white or noise.flicker)
    if noisy and rng is None:
        raise ValueError("a noisy conversion needs a random generator")
    errors = InputNoise(noise, count, rng, rule.limit) if noisy else None

    index = np.arange(count)
    u = inputs.reshape(-1).copy()
    chopped = np.zeros(count)
    weights = np.zeros(rule.limit)
    if gm_offsets is not None:
        if not loop.toggles:
            raise ValueError("Gm offsets are given apart from the input only when the Gm is chopped")
        signs = rng.choice((-1, 1), count) if rng is not None else np.ones(count)
        chopped = np.broadcast_to(gm_offsets, shape).reshape(-1) * signs
        weights = chop_weights(rule.limit, Chop(toggles=loop.toggles, release=1 - loop.first))
    x1 = np.full(count, loop.x1_start)
    x2 = np.zeros(count)
    previous = np.zeros(count, dtype=int)
    c1 = np.zeros(count, dtype=int)
    c2 = np.zeros(count, dtype=int)
    streak = np.zeros(count, dtype=int)
    bits = np.zeros(count, dtype=int)
    periods = np.zeros(count, dtype=int)
    votes = np.zeros((count, rule.limit), dtype=int) if record else None

    for n in range(rule.limit):
        share = loop.first if n == 0 else 1.0
        error = errors.draw(index, share) if noisy else 0.0
        x1 += loop.b1 * ((share * (u + error) + weights[n] * chopped) / loop.ufs - previous)
        y = x2 + loop.k * x1
        vote = np.where(y > loop.vq_up, 1, np.where(y < -loop.vq_dn, -1, 0))
        x2 += loop.a2 * x1

        c1 += vote
        c2 += c1
        streak = np.where(vote == 0, 0, np.where(vote == previous, streak + 1, 1))
        previous = vote
        if record:
            votes[index, n] = vote

        over = np.abs(c2) > rule.threshold
        saturated = ~over & (streak >= rule.run)
        last = n == rule.limit - 1
        bit = np.where(over, c2 > 0, np.where(saturated, vote > 0, (c2 > 0) | ((c2 == 0) & (c1 > 0))))
        stopped = over | saturated | last
        bits[index[stopped]] = bit[stopped]
        periods[index[stopped]] = n + 1

        going = ~stopped
        if not going.any():
            break
        index, u, chopped, x1, x2, previous, c1, c2, streak = (
            array[going] for array in (index, u, chopped, x1, x2, previous, c1, c2, streak))

    result = bits.reshape(shape), periods.reshape(shape)
    return result + (votes,) if record else result


# UNSTABLE BITS
@dataclass(frozen=True)
class Die:
    columns: np.ndarray       # index of each column's offset copy
    cells: np.ndarray         # bridge outputs at enrolment, ROWS x COLUMNS, V
    drifts: np.ndarray        # each cell's own drift, in units of the condition's bridge_drift


def draw_die(bridge_sigma, copies, rng):
    return Die(rng.choice(copies, COLUMNS, replace=False), rng.standard_normal((ROWS, COLUMNS)) * bridge_sigma,
               rng.standard_normal((ROWS, COLUMNS)))


def key_inputs(die, condition):
    """Input of each cell at one condition: its bridge output scaled with the bridge voltage, plus its
    column's readout offset there, and the chopped Gm's own offset of each column (None when unchopped). A cell's
    own drift keeps its direction at every condition."""
    inputs = (die.cells * condition.bridge_scale + die.drifts * condition.bridge_drift
              + condition.offsets[die.columns][None, :])
    if condition.gm_offsets is None:
        return inputs, None
    return inputs, np.broadcast_to(condition.gm_offsets[die.columns][None, :], inputs.shape)


def unstable_share(die, enrolment, evaluations, rng, repeats=100, rule=Rule()):
    """Share of the die's bits that differ from their enrolled value in any of `repeats` evaluations at each
    of the evaluation conditions, and the periods of the enrolment and of every evaluation."""
    inputs, gm_offsets = key_inputs(die, enrolment)
    enrolled, used = convert(inputs, enrolment.loop, rule, enrolment.noise, rng, gm_offsets=gm_offsets)
    unstable = np.zeros(enrolled.shape, dtype=bool)
    periods = [used]
    for condition in evaluations:
        inputs, gm_offsets = key_inputs(die, condition)
        inputs = np.broadcast_to(inputs, (repeats,) + enrolled.shape)
        if gm_offsets is not None:
            gm_offsets = np.broadcast_to(gm_offsets, inputs.shape)
        bits, used = convert(inputs, condition.loop, rule, condition.noise, rng, gm_offsets=gm_offsets)
        unstable |= np.any(bits != enrolled[None], axis=0)
        periods.append(used)
    return unstable.mean(), periods


def unstable_bits(enrolment, evaluations, bridge_sigma, dies, seed, repeats=100, rule=Rule()):
    """Unstable share of each modelled die, and the mean periods per bit at enrolment and at each evaluation
    condition."""
    rng = np.random.default_rng(seed)
    copies = len(enrolment.offsets)
    if any(len(condition.offsets) != copies for condition in evaluations):
        raise ValueError("every condition needs the same offset copies")
    shares, cycles = [], np.zeros(len(evaluations) + 1)
    for _ in range(dies):
        die = draw_die(bridge_sigma, copies, rng)
        share, periods = unstable_share(die, enrolment, evaluations, rng, repeats, rule)
        shares.append(share)
        cycles += [used.mean() / dies for used in periods]
    return np.array(shares), cycles
