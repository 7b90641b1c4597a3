"""Behavioural loop of the readout with the circuit's phase timing, and the decimator's stop rule.

Period n: the DAC pulse of v[n-1] and the Gm charge move X1; int2 samples X1 at the end of the pulse; the
comparators see y = X2 + k X1 at the same instant, while X2 still holds X1 up to period n-1; int2 then transfers.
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


def states(u, loop=Loop(), periods=128, x1_start=0.0, noise=None):
    """X1, X2 and v for an input u = dV / u_fs; noise is an input-referred sequence in units of u_fs."""
    x1, x2, previous = x1_start, 0.0, 0
    x1s, x2s, votes = [], [], []
    for n in range(periods):
        x1 += loop.b1 * (u + (noise[n] if noise is not None else 0.0) - previous)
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
