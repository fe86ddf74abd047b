#!/usr/bin/env python3
"""Frame-by-frame evaluation of the whole bench"""

import argparse
import math
import os
import sys

COLUMNS = ("frame", "kind", "iph_ua", "delta_v", "above")
CONSTANTS = ("qsp_pc", "window_ns")
CHARGES = ("qsp_ref", "qsp_at")
KINDS = ("warm", "decide_hi", "decide_lo", "overload", "recover_lo", "dark", "search")
FIGURES = ("wrong_decisions", "overload_errors", "recovery_errors", "offset_mv", "offset_signed_mv",
           "reversals", "trip_ua", "setpoint_ua", "mv_per_ua", "dark_delta_mv",
           "trip_err_pct", "trip_err_signed_pct", "qsp_linearity_pct")
DEFAULT_FIGURES = ",".join(name for name in FIGURES if name != "trip_ua")


class FrameError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError as error:
        raise FrameError(f"{where}: {error}") from error
    if math.isnan(value) or math.isinf(value):
        raise FrameError(f"{where}: {text} is not a number")
    return value


def read_charge(fields, where):
    """A set-point charge line: kind, VSP in volts, charge in pC, both positive"""
    if len(fields) != 3:
        raise FrameError(f"{where}: {fields[0]} needs a VSP and a charge")
    vsp = number(fields[1], where)
    charge = number(fields[2], where)
    if vsp <= 0 or charge <= 0:
        raise FrameError(f"{where}: VSP and charge must be positive")
    return vsp, charge


def read_frames(path):
    """Constants (set-point charge, window, charges at other VSP) and the frame rows"""
    if not os.path.isfile(path):
        raise FrameError(f"no frame table at {path}")
    with open(path) as handle:
        lines = [(n, line.split()) for n, line in enumerate(handle, start=1)
                 if line.strip() and not line.startswith("#")]

    # constants, then the header
    constants = {}
    while lines and tuple(lines[0][1]) != COLUMNS:
        number_, fields = lines.pop(0)
        if fields and fields[0] in CHARGES:
            point = read_charge(fields, f"{path}: line {number_}")
            if fields[0] == "qsp_ref":
                if "qsp_ref" in constants:
                    raise FrameError(f"{path}: line {number_} repeats qsp_ref")
                constants["qsp_ref"] = point
            else:
                constants.setdefault("qsp_at", []).append(point)
            continue
        if len(fields) != 2 or fields[0] not in CONSTANTS or fields[0] in constants:
            raise FrameError(f"{path}: line {number_} is neither a constant nor the header")
        constants[fields[0]] = number(fields[1], f"{path}: line {number_}")
    if not lines:
        raise FrameError(f"{path}: header is not {' '.join(COLUMNS)}")
    missing = [name for name in CONSTANTS if name not in constants]
    if missing:
        raise FrameError(f"{path}: missing {', '.join(missing)}")
    if constants["qsp_pc"] <= 0 or constants["window_ns"] <= 0:
        raise FrameError(f"{path}: set-point charge and window must be positive")
    if ("qsp_ref" in constants) != ("qsp_at" in constants):
        raise FrameError(f"{path}: qsp_ref and qsp_at come together")

    # frames
    rows = []
    for number_, fields in lines[1:]:
        where = f"{path}: line {number_}"
        if len(fields) != len(COLUMNS):
            raise FrameError(f"{where} has {len(fields)} fields")
        if fields[1] not in KINDS:
            raise FrameError(f"{where} has unknown kind {fields[1]}")
        if not fields[0].isdigit():
            raise FrameError(f"{where}: frame {fields[0]} is not a count")
        rows.append({"frame": int(fields[0]), "kind": fields[1], "iph_ua": number(fields[2], where),
                     "delta_v": number(fields[3], where), "above": number(fields[4], where)})
    if not rows:
        raise FrameError(f"{path}: no frames")
    if [r["frame"] for r in rows] != list(range(rows[0]["frame"], rows[0]["frame"] + len(rows))):
        raise FrameError(f"{path}: frames are not consecutive")
    return constants, rows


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


def search_frames(rows):
    """Bisection frames, at least three at two or more currents"""
    search = [r for r in rows if r["kind"] == "search"]
    if len(search) < 3:
        raise FrameError("search has fewer than three frames")
    if len({r["iph_ua"] for r in search}) < 2:
        raise FrameError("search frames all sit at one current")
    return search


def slope(search):
    """Sampled difference per photocurrent, mV/uA, least squares"""
    n = len(search)
    mean_i = sum(r["iph_ua"] for r in search) / n
    mean_d = sum(r["delta_v"] for r in search) / n
    num = sum((r["iph_ua"] - mean_i) * (r["delta_v"] - mean_d) for r in search)
    den = sum((r["iph_ua"] - mean_i) ** 2 for r in search)
    return 1e3 * num / den


def find_bracket(search, vdd):
    """Search flip: the lowest current read 1, and the highest read 0 below it"""
    levels = [logic_level(r["above"], vdd) for r in search]
    if None in levels:
        raise FrameError("ABOVE mid-rail in the search")
    ones = [r for r, level in zip(search, levels) if level == 1]
    zeros = [r for r, level in zip(search, levels) if level == 0]
    if not ones:
        raise FrameError("ABOVE never rose in the search")
    high = min(ones, key=lambda r: r["iph_ua"])
    below = [r for r in zeros if r["iph_ua"] < high["iph_ua"]]
    if not below:
        raise FrameError("ABOVE was high at every current of the search")
    low = max(below, key=lambda r: r["iph_ua"])
    reversals = sum(1 for r in zeros if r["iph_ua"] > high["iph_ua"])
    return low, high, reversals


def linearity(reference, points):
    """Worst departure of Q/VSP from its value at the reference VSP, percent"""
    per_volt = reference[1] / reference[0]
    return max(abs(charge / vsp / per_volt - 1) for vsp, charge in points) * 100


def evaluate(table, vdd):
    """Figures of one run; the search's are left out, with the reason, when it has no flip"""
    constants, rows = table
    wrong, overload, recovery = count_wrong(rows, vdd)
    figures = {"wrong_decisions": wrong, "overload_errors": overload, "recovery_errors": recovery}
    if "qsp_ref" in constants:
        figures["qsp_linearity_pct"] = linearity(constants["qsp_ref"], constants["qsp_at"])
    darks = [r for r in rows if r["kind"] == "dark"]
    if darks:
        figures["dark_delta_mv"] = darks[-1]["delta_v"] * 1e3
    search = search_frames(rows)
    per_ua = slope(search)
    if per_ua <= 0:
        raise FrameError("sampled difference does not rise with the photocurrent")

    # trip against the set point, referred to the sampled difference
    setpoint = 1e3 * constants["qsp_pc"] / constants["window_ns"]
    figures.update({"setpoint_ua": setpoint, "mv_per_ua": per_ua})
    try:
        low, high, reversals = find_bracket(search, vdd)
    except FrameError as error:
        figures["problem"] = str(error)
        return figures
    trip = 0.5 * (low["iph_ua"] + high["iph_ua"])
    offset = (trip - setpoint) * per_ua
    error = (trip - setpoint) / setpoint * 100
    figures.update({
        "trip_err_pct": abs(error),
        "trip_err_signed_pct": error,
        "offset_mv": abs(offset),
        "offset_signed_mv": offset,
        "reversals": reversals,
        "trip_ua": trip,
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
        print(f"frames: no flip figures, {figures['problem']}", file=sys.stderr)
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
