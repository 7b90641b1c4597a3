"""Behavioural loop of the readout with the circuit's phase timing, and the decimator's stop rule.

Period n runs from one CLK fall to the next: the DAC pulse of v[n-1] and the Gm charge move X1; at the fall int2
samples X1 and the comparators see y = X2 + k X1, while X2 still holds X1 up to period n-1; int2 then transfers.
Times within a period are in periods after the fall.
"""
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Loop:
    b1: float = 0.1      # X1 step of one full DAC pulse, volts differential
    a2: float = 0.5      # Cs / Ci
    k: float = 1.0       # weight of X1 in the comparators
    vq: float = 0.025    # quantizer threshold, volts
    threshold: int = 6   # stop when |c2| > threshold
    run: int = 4         # stop after this many equal nonzero decisions
    limit: int = 128     # periods before a forced decision


@dataclass(frozen=True)
class Chop:
    """Chopper timing: toggles within each period, the integrators' release, and the chop sign at the release."""
    toggles: tuple = (0.5,)   # () leaves the Gm unchopped
    release: float = 0.0      # after the fall that starts period 0
    start: int = 1


def chop_weights(periods, chop=Chop()):
    """Integral of the chop sign over each period: from the release to the first sample, then sample to sample."""
    weights = np.zeros(periods)
    sign = chop.start
    for n in range(periods):
        begin = n + chop.release if n == 0 else n
        for toggle in sorted(n + phase for phase in chop.toggles):
            if toggle > begin:
                weights[n] += sign * (toggle - begin)
                begin = toggle
            if toggle >= begin:
                sign = -sign
        weights[n] += sign * (n + 1 - begin)
    return weights


def states(u, loop=Loop(), periods=128, x1_start=0.0, noise=None, offset=0.0, chop=Chop(toggles=())):
    """X1, X2 and v for an input u = dV / u_fs; noise is an input-referred sequence and offset the Gm's own
    offset, both in units of u_fs. The Gm's offset passes the chopper and the input does not."""
    x1, x2, previous = x1_start, 0.0, 0
    x1s, x2s, votes = [], [], []
    share = 1 - chop.release
    weights = chop_weights(periods, chop)
    for n in range(periods):
        error = (noise[n] if noise is not None else 0.0) + u
        x1 += loop.b1 * ((share if n == 0 else 1.0) * error + offset * weights[n] - previous)
        y = x2 + loop.k * x1
        vote = 1 if y > loop.vq else -1 if y < -loop.vq else 0
        x2 += loop.a2 * x1
        x1s.append(x1)
        x2s.append(x2)
        votes.append(vote)
        previous = vote
    return np.array(x1s), np.array(x2s), np.array(votes)


def decide(votes, loop=Loop()):
    """The decimator: (bit, periods used) from a sequence of decisions."""
    first = second = streak = last = 0
    for n, vote in enumerate(votes[:loop.limit], start=1):
        first += vote
        second += first
        streak = streak + 1 if vote and vote == last else int(vote != 0)
        last = vote
        if abs(second) > loop.threshold:
            return int(second > 0), n
        if streak >= loop.run:
            return int(vote > 0), n
    return int(second > 0 if second else first > 0), min(len(votes), loop.limit)


def double_sum_error(u, loop=Loop(), periods=128):
    """Largest distance of c2 from its ideal u n (n + 3) / 2, in counts."""
    votes = states(u, loop, periods)[2]
    n = np.arange(1, periods + 1)
    return np.max(np.abs(np.cumsum(np.cumsum(votes)) - u * n * (n + 3) / 2))
