"""Conversions read back from a transient of the column: bits, cycles to decision and cell voltages."""
from dataclasses import dataclass

import numpy as np


class TraceError(ValueError):
    pass


def load_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        names = handle.readline().split()
        if not names or names[0] != "time":
            raise TraceError(f"{path}: the first line must name the vectors, starting with time")
        rows = []
        for number, line in enumerate(handle, start=2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(names):
                raise TraceError(f"{path}:{number}: {len(words)} values for {len(names)} vectors")
            try:
                rows.append([float(word) for word in words])
            except ValueError:
                raise TraceError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    if len(rows) < 2:
        raise TraceError(f"{path}: no waveform")
    table = np.array(rows)
    if np.any(np.diff(table[:, 0]) < 0):
        raise TraceError(f"{path}: time runs backwards")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, signal, level, rising=True):
    """Times at which signal crosses level, interpolated, in one direction."""
    above = signal > level
    edges = np.flatnonzero(above[1:] & ~above[:-1]) if rising else np.flatnonzero(~above[1:] & above[:-1])
    start, stop = signal[edges], signal[edges + 1]
    return time[edges] + (level - start) / (stop - start) * (time[edges + 1] - time[edges])


def value_at(time, signal, when):
    return np.interp(when, time, signal)


def mean_between(time, signal, start, stop):
    inside = (time >= start) & (time <= stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, signal)
    return np.trapezoid(values, points) / (stop - start)


def vote(wave, when, half):
    """The decision held at a time: +1 on up, -1 on dn, 0 on neither."""
    return int(value_at(wave["time"], wave["up"], when) > half) - int(value_at(wave["time"], wave["dn"], when) > half)


def windows(wave, vdd):
    """(release, stop, counted clock edges) of every conversion that ends within the trace.

    The integrators are released at a falling edge, and the decimator drops the rising edge that follows, so the
    counted edges are those after it, up to the stop."""
    time, half = wave["time"], vdd / 2
    clock = crossings(time, wave["lclk"], half)
    stops = crossings(time, wave["rst"], half, rising=True)
    for start in crossings(time, wave["rst"], half, rising=False):
        later = stops[stops > start]
        if not len(later):
            return
        yield start, later[0], clock[(clock > start) & (clock < later[0])][1:]


@dataclass
class Conversion:
    row: int
    start: float        # integrator reset released
    stop: float         # integrator reset asserted again by the decimator
    cycles: int         # clock edges at which v was counted
    bit: int            # key bit read after the stop
    dv: float           # mean bridge output during the conversion, volts
    double_sum: int     # c2 recomputed from the comparator outputs
    votes: tuple = ()   # v at each counted edge


def conversions(wave, vdd, rows, settle=5e-9):
    """Every completed conversion of the trace, in time order.

    wave holds time, lclk, rst, up, dn, row<r>, key<r> and dv for each row r in rows.
    """
    for name in ("time", "lclk", "rst", "up", "dn", "dv"):
        if name not in wave:
            raise TraceError(f"vector {name} missing")
    time, half = wave["time"], vdd / 2
    found = []
    for start, stop, edges in windows(wave, vdd):
        middle = (start + stop) / 2
        selected = [row for row in rows if value_at(time, wave[f"row{row}"], middle) > half]
        if len(selected) != 1:
            raise TraceError(f"conversion at {start * 1e6:.3f} us has {len(selected)} rows selected")
        row = selected[0]
        first, second = 0, 0
        votes = tuple(vote(wave, edge, half) for edge in edges)
        for decision in votes:
            first += decision
            second += first
        bit = int(value_at(time, wave[f"key{row}"], min(stop + settle, time[-1])) > half)
        found.append(Conversion(row, start, stop, len(edges), bit, mean_between(time, wave["dv"], start, stop), second,
                                votes))
    return found
