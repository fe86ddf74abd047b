#!/usr/bin/env python3
"""Linear integration range from a slow ramp of the node"""

import argparse
import os
import sys

import numpy as np


class RampError(Exception):
    pass


def read_ramp(path):
    """Columns: time, V(PD), V(COL); '# iph = A' gives the photocurrent and
    '# tstart = T', where present, the first time that counts"""
    if not os.path.isfile(path):
        raise RampError(f"no ramp table at {path}")
    iph = None
    tstart = None
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                key, _, value = text[1:].partition("=")
                try:
                    if key.strip() == "iph":
                        iph = float(value)
                    elif key.strip() == "tstart":
                        tstart = float(value)
                except ValueError as error:
                    raise RampError(f"{path}: line {number}: {error}") from error
                continue
            fields = text.split()
            if len(fields) != 3:
                raise RampError(f"{path}: line {number} has {len(fields)} fields")
            try:
                rows.append([float(x) for x in fields])
            except ValueError as error:
                raise RampError(f"{path}: line {number}: {error}") from error
    if iph is None or not iph > 0:
        raise RampError(f"{path}: no positive '# iph =' line")
    data = np.array(rows)
    if tstart is not None:
        data = data[data[:, 0] >= tstart] if len(data) else data
    if len(data) < 20:
        raise RampError(f"{path}: only {len(data)} samples")
    if not np.all(np.isfinite(data)):
        raise RampError(f"{path}: values are not finite")
    if not np.all(np.diff(data[:, 0]) > 0):
        raise RampError(f"{path}: time does not rise")
    return iph, data[:, 0], data[:, 1], data[:, 2]


def linear_range(charge, node, out, tolerance=0.02):
    """Largest node swing from the first sample over which out, against charge,
    stays within tolerance of its own swing from its least-squares line"""
    best = 0.0
    sums = np.cumsum(np.column_stack([np.ones_like(charge), charge, charge**2, out, charge * out]), axis=0)
    for end in range(2, len(charge)):
        n, sx, sxx, sy, sxy = sums[end]
        det = n * sxx - sx * sx
        if det <= 0:
            continue
        slope = (n * sxy - sx * sy) / det
        intercept = (sy - slope * sx) / n
        span = slice(0, end + 1)
        deviation = np.max(np.abs(out[span] - (slope * charge[span] + intercept)))
        swing = abs(out[end] - out[0])
        if swing > 0 and deviation <= tolerance * swing:
            best = max(best, abs(node[0] - node[end]))
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="ramp table (default: $SIGNOFF_DIR/ramp.txt)")
    args = parser.parse_args(argv)

    table = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "ramp.txt")
    print(f"reading {table}", file=sys.stderr)
    try:
        iph, time, node, out = read_ramp(table)
    except RampError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1
    charge = iph * (time - time[0])
    result = linear_range(charge, node, out)
    print(f"range_v = {result:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
