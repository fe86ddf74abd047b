#!/usr/bin/env python3
"""Frame-by-frame evaluation of the whole bench"""

import argparse
import math
import os
import sys

COLUMNS = ("frame", "kind", "iph_ua", "delta_v", "inj_v", "above")
KINDS = ("warm", "decide_hi", "decide_lo", "overload", "recover_lo", "dark", "ref", "stair")
FIGURES = ("wrong_decisions", "overload_errors", "recovery_errors", "offset_mv", "offset_signed_mv",
           "reversals", "trip_ua", "ref_delta_mv", "dark_delta_mv")
DEFAULT_FIGURES = ",".join(name for name in FIGURES if name != "trip_ua")


class FrameError(Exception):
    pass


def read_frames(path):
    if not os.path.isfile(path):
        raise FrameError(f"no frame table at {path}")
    rows = []
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or tuple(lines[0]) != COLUMNS:
        raise FrameError(f"{path}: header is not {' '.join(COLUMNS)}")
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise FrameError(f"{path}: line {number} has {len(fields)} fields")
        if fields[1] not in KINDS:
            raise FrameError(f"{path}: line {number} has unknown kind {fields[1]}")
        try:
            values = [int(fields[0])] + [float(x) for x in fields[2:]]
        except ValueError as error:
            raise FrameError(f"{path}: line {number}: {error}") from error
        if any(math.isnan(v) for v in values[1:]):
            raise FrameError(f"{path}: line {number} holds nan")
        rows.append({"frame": values[0], "kind": fields[1], "iph_ua": values[1],
                     "delta_v": values[2], "inj_v": values[3], "above": values[4]})
    if not rows:
        raise FrameError(f"{path}: no frames")
    return rows


def logic_level(volts, vdd):
    """1 above 70% of the supply, 0 below 30%, None between"""
    if volts > 0.7 * vdd:
        return 1
    if volts < 0.3 * vdd:
        return 0
    return None


def count_wrong(rows, vdd):
    """Wrong decisions, wrong overload frames, and wrong frames right after an overload"""
    wrong = 0
    overload = 0
    recovery = 0
    for row in rows:
        level = logic_level(row["above"], vdd)
        if row["kind"] == "decide_hi" and level != 1:
            wrong += 1
        elif row["kind"] == "decide_lo" and level != 0:
            wrong += 1
        elif row["kind"] == "overload" and level != 1:
            overload += 1
        elif row["kind"] == "recover_lo" and level != 0:
            recovery += 1
    return wrong, overload, recovery


def find_flip(rows, vdd):
    """Staircase flip: the last 0 before the first 1, and that 1"""
    stair = [r for r in rows if r["kind"] == "stair"]
    if len(stair) < 2:
        raise FrameError("staircase has fewer than two frames")
    steps = [b["iph_ua"] - a["iph_ua"] for a, b in zip(stair, stair[1:])]
    if not all(s > 0 for s in steps):
        raise FrameError("staircase photocurrent does not rise")
    levels = [logic_level(r["above"], vdd) for r in stair]
    if None in levels:
        raise FrameError("ABOVE mid-rail in the staircase")
    if 1 not in levels:
        raise FrameError("ABOVE never rose in the staircase")
    first_high = levels.index(1)
    if first_high == 0:
        raise FrameError("ABOVE was already high at the first step")
    reversals = sum(1 for a, b in zip(levels, levels[1:]) if a == 1 and b == 0)
    return stair[first_high - 1], stair[first_high], reversals


def reference(rows):
    refs = [r for r in rows if r["kind"] == "ref"]
    if len(refs) != 1:
        raise FrameError(f"expected one reference frame, found {len(refs)}")
    return refs[0]


def evaluate(rows, vdd):
    """Figures of one run; the staircase ones are left out, with the reason, when it has no flip"""
    wrong, overload, recovery = count_wrong(rows, vdd)
    figures = {"wrong_decisions": wrong, "overload_errors": overload, "recovery_errors": recovery}
    darks = [r for r in rows if r["kind"] == "dark"]
    if darks:
        figures["dark_delta_mv"] = darks[-1]["delta_v"] * 1e3
    try:
        low, high, reversals = find_flip(rows, vdd)
    except FrameError as error:
        figures["problem"] = str(error)
        return figures
    ref = reference(rows)
    delta_flip = 0.5 * (low["delta_v"] + high["delta_v"])
    inj_flip = 0.5 * (low["inj_v"] + high["inj_v"])
    offset = delta_flip - ref["delta_v"] - inj_flip
    figures.update({
        "offset_mv": abs(offset) * 1e3,
        "offset_signed_mv": offset * 1e3,
        "reversals": reversals,
        "trip_ua": 0.5 * (low["iph_ua"] + high["iph_ua"]),
        "ref_delta_mv": ref["delta_v"] * 1e3,
    })
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("table", nargs="?", help="frame table (default: $SIGNOFF_DIR/frames.txt)")
    parser.add_argument("--vdd", type=float, default=None, help="supply (default: $SIGNOFF_VDD)")
    parser.add_argument("--figures", help="comma-separated figures, each NAME or LABEL=NAME", default=DEFAULT_FIGURES)
    args = parser.parse_args(argv)

    table = args.table or os.path.join(os.environ.get("SIGNOFF_DIR", "."), "frames.txt")
    vdd = args.vdd if args.vdd is not None else float(os.environ["SIGNOFF_VDD"])
    print(f"reading {table}", file=sys.stderr)
    try:
        figures = evaluate(read_frames(table), vdd)
    except FrameError as error:
        print(f"frames: {error}", file=sys.stderr)
        return 1
    if "problem" in figures:
        print(f"frames: no staircase figures, {figures['problem']}", file=sys.stderr)
    for item in args.figures.split(","):
        label, _, name = item.partition("=")
        name = name or label
        if name not in FIGURES:
            print(f"frames: unknown figure {name}", file=sys.stderr)
            return 1
        if name not in figures:
            continue
        value = figures[name]
        print(f"{label} = {value:.6g}" if isinstance(value, float) else f"{label} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
