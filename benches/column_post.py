"""Figures of a column transient: wrong bits, cycles to decision, wake to first bit, cell voltages."""
import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from bridgekey.trace import TraceError, conversions, crossings, load_wrdata  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--expect", required=True, help="bit expected in each row from row 0, as a string of 0 and 1")
    parser.add_argument("--half", default="", help="rows holding the 0.5 mV test cells, comma-separated")
    parser.add_argument("--first", type=int, default=None, help="row whose first correct bit ends wake-up")
    parser.add_argument("--prefix", default="", help="prefix of the printed figures")
    parser.add_argument("--trace", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "column.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "0") or 0))
    args = parser.parse_args()
    if args.vdd <= 0:
        parser.error("the supply is unknown: set SIGNOFF_VDD or give --vdd")
    expect = [int(bit) for bit in args.expect]
    half = [int(row) for row in args.half.split(",") if row]
    try:
        wave = load_wrdata(args.trace)
        found = conversions(wave, args.vdd, range(len(expect)))
        enable = crossings(wave["time"], wave["en"], args.vdd / 2)
    except (OSError, KeyError, TraceError) as error:
        sys.exit(f"column_post: {error}")

    done = {conversion.row: conversion for conversion in found}
    missing = [row for row in range(len(expect)) if row not in done]
    if missing:
        sys.exit(f"column_post: rows {missing} never finished a conversion")
    for conversion in found:
        print(f"row {conversion.row}: dv {conversion.dv * 1e3:+.4f} mV bit {conversion.bit} "
              f"expected {expect[conversion.row]} cycles {conversion.cycles} c2 {conversion.double_sum:+d}")
    wrong = sum(done[row].bit != expect[row] for row in range(len(expect)))
    prefix = args.prefix
    print(f"{prefix}wrong_bits = {wrong}")
    for row in range(len(expect)):
        print(f"{prefix}dv_row{row}_mv = {done[row].dv * 1e3:.4f}")
        print(f"{prefix}cycles_row{row} = {done[row].cycles}")
    if half:
        print(f"{prefix}half_mv_wrong = {sum(done[row].bit != expect[row] for row in half)}")
        print(f"{prefix}half_mv_cycles = {max(done[row].cycles for row in half)}")
    if args.first is not None:
        if not len(enable):
            sys.exit("column_post: EN never rises in the trace")
        first = done[args.first]
        late = (first.stop - enable[0]) * 1e6 if first.bit == expect[args.first] else 1e3
        print(f"{prefix}wake_to_bit_us = {late:.4f}")


if __name__ == "__main__":
    main()
