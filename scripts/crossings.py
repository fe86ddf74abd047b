#!/usr/bin/env python3
"""Results table of the benches at the crossings"""

import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames  # noqa: E402

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^(\w+)=({NUMBER})$")
RANGE = re.compile(rf"^(\w+)=({NUMBER})\.\.({NUMBER})$")
SUMMARY = re.compile(r"^(\S+) (\S+): (.*)$")
SEE = re.compile(r"; see \S+$")
MORE = re.compile(rf"^(\w+)=({NUMBER}) and \d+ more$")
RANGE_MORE = re.compile(rf"^(\w+)=({NUMBER})\.\.({NUMBER}) and \d+ more$")
PRINTED = re.compile(rf"^(\w+) = ({NUMBER})$")


class CrossingError(Exception):
    pass


def read_corners(path, names):
    """Process, supply, temperature and passives of each named corner"""
    if not os.path.isfile(path):
        raise CrossingError(f"no configuration at {path}")
    with open(path, "rb") as handle:
        try:
            config = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise CrossingError(f"{path}: {error}") from error
    corners = {corner.get("name"): corner for corner in config.get("corner", [])}
    missing = [name for name in names if name not in corners]
    if missing:
        raise CrossingError(f"{path} has no corner {', '.join(missing)}")
    for name in names:
        for key in ("process", "vdd", "temp"):
            if key not in corners[name]:
                raise CrossingError(f"{path}: corner {name} has no {key}")
    return {name: corners[name] for name in names}


def parse_figures(text):
    """Figures of one summary line and whether it was cut short, or None when it gives a reason"""
    pieces = text.split(", ")
    if not (FIGURE.match(pieces[0]) or RANGE.match(pieces[0]) or MORE.match(pieces[0])):
        return None
    figures = {}
    cut = False
    for n, piece in enumerate(pieces):
        last = n == len(pieces) - 1
        match = FIGURE.match(piece) or (MORE.match(piece) if last else None)
        if match:
            figures[match.group(1)] = match.group(2)
            cut = cut or piece.endswith(" more")
        elif last and RANGE_MORE.match(piece):
            cut = True
        elif not RANGE.match(piece):
            raise CrossingError(f"'{piece}' is not a figure in: {text}")
        # a range was printed more than once in the run: a loop value, not a figure
    return figures, cut


def read_run(runs, bench, corner):
    """Figures that a run printed once, from its own log"""
    path = os.path.join(runs, bench, corner, "run.log")
    if not os.path.isfile(path):
        raise CrossingError(f"the summary of {bench} at {corner} is cut short and {path} is missing")
    counts = {}
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = PRINTED.match(line.strip())
            if match:
                counts[match.group(1)] = counts.get(match.group(1), 0) + 1
                figures[match.group(1)] = match.group(2)
    return {name: value for name, value in figures.items() if counts[name] == 1}


def read_log(text, benches, corners, runs=None):
    """Figures or the reason it did not finish, for each bench and corner; the row verdicts

    signoff sim cuts a long summary short ("and 4 more"); the rest is then
    read from that run's log under runs.
    """
    results = {}
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            rows.append(line)
            continue
        match = SUMMARY.match(line)
        if not match or match.group(1) not in benches or match.group(2) not in corners:
            continue
        key = (match.group(1), match.group(2))
        if key in results:
            raise CrossingError(f"two results for {key[0]} at {key[1]}")
        parsed = parse_figures(match.group(3))
        if parsed is not None:
            figures, cut = parsed
            if cut:
                if runs is None:
                    raise CrossingError(f"the summary of {key[0]} at {key[1]} is cut short and no run folder is given")
                print(f"{key[0]} at {key[1]}: summary cut short, reading its run log", file=sys.stderr)
                figures = {**read_run(runs, *key), **figures}
            results[key] = {"figures": figures}
        else:
            results[key] = {"reason": SEE.sub("", match.group(3)).strip() or "no figures"}
    for bench in benches:
        for corner in corners:
            results.setdefault((bench, corner), {"reason": "no result in the log", "missing": True})
    return results, rows


def whole_trip(runs, corner, vdd):
    """Trip and set point of the whole bench from its frame table, or the reason there is none"""
    table = os.path.join(runs, "whole", corner, "frames.txt")
    try:
        figures = frames.evaluate(frames.read_frames(table), vdd)
    except frames.FrameError as error:
        return None, str(error)
    if "trip_ua" not in figures:
        return None, figures.get("problem", "no flip in the search")
    return figures, None


def build_table(corners, benches, results, rows, trips, command):
    """Markdown: corners, figures by bench, runs that did not finish, row verdicts"""
    names = list(corners)
    lines = ["# cesint at the crossings", "",
             f"From `{command}`. Decks that include cesint_core run its extracted layout;",
             "the comparator and trim benches run their leaves' schematics.", ""]
    lines += ["| Crossing | Process | VDD (V) | Temperature (C) | Passives |", "|---|---|---|---|---|"]
    for name, corner in corners.items():
        passives = corner.get("res", "typical")
        lines.append(f"| {name} | {corner['process']} | {corner['vdd']} | {corner['temp']} | {passives} |")

    lines += ["", "| Bench | Figure | " + " | ".join(names) + " |", "|---|---|" + "---|" * len(names)]
    failed = []
    for bench in benches:
        order = []
        for name in names:
            for figure in results[(bench, name)].get("figures", {}):
                if figure not in order:
                    order.append(figure)
        if bench == "whole":
            order.append("trip_ua")
        for name in names:
            if "reason" in results[(bench, name)]:
                failed.append((bench, name, results[(bench, name)]["reason"]))
        if not order:
            lines.append(f"| {bench} | | " + " | ".join("did not finish" for _ in names) + " |")
            continue
        for figure in order:
            cells = []
            for name in names:
                result = results[(bench, name)]
                if bench == "whole" and figure == "trip_ua":
                    trip = trips.get(name, (None, "no frame table"))
                    cells.append(f"{trip[0]['trip_ua']:.5g}" if trip[0] else "none")
                elif "reason" in result:
                    cells.append("did not finish")
                else:
                    cells.append(result["figures"].get(figure, "not printed"))
            lines.append(f"| {bench} | {figure} | " + " | ".join(cells) + " |")

    lines += ["", "The whole bench's trip_ua is scripts/frames.py on its frame table; every other figure is as signoff sim printed it."]
    trip_notes = [(name, trips[name][1]) for name in names if name in trips and trips[name][1]]
    if trip_notes:
        lines += ["", "| Crossing | Why the whole bench has no trip |", "|---|---|"]
        lines += [f"| {name} | {reason} |" for name, reason in trip_notes]
    if failed:
        lines += ["", "| Bench | Crossing | Why the run did not finish |", "|---|---|---|"]
        lines += [f"| {bench} | {name} | {reason} |" for bench, name, reason in failed]
    else:
        lines += ["", "Every run finished."]
    lines += ["", "Rows as signoff sim judged them:", "", "```"] + rows + ["```", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="what signoff sim printed")
    parser.add_argument("--config", required=True, help="configuration that defines the crossings")
    parser.add_argument("--corners", required=True, help="crossings, with commas between them")
    parser.add_argument("--benches", required=True, help="benches, with spaces or commas between them")
    parser.add_argument("--runs", required=True, help="signoff sim's run folders (OUT/spec)")
    parser.add_argument("--command", default="signoff sim", help="the command, for the table's heading")
    parser.add_argument("-o", "--output", required=True, help="table to write")
    args = parser.parse_args(argv)

    corner_names = [name for name in args.corners.split(",") if name]
    benches = [name for name in re.split(r"[ ,]+", args.benches) if name]
    try:
        corners = read_corners(args.config, corner_names)
        print(f"reading {args.log}", file=sys.stderr)
        if not os.path.isfile(args.log):
            raise CrossingError(f"no log at {args.log}")
        with open(args.log) as handle:
            results, rows = read_log(handle.read(), benches, corner_names, args.runs)
    except CrossingError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    # whole bench's trip from its frames
    trips = {}
    if "whole" in benches:
        for name in corner_names:
            print(f"trip of the whole bench at {name}", file=sys.stderr)
            trips[name] = whole_trip(args.runs, name, float(corners[name]["vdd"]))

    text = build_table(corners, benches, results, rows, trips, args.command)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(text)
    missing = [key for key, result in results.items() if result.get("missing")]
    if missing:
        print(f"crossings: {len(missing)} runs have no result in {args.log}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
