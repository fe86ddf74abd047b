#!/usr/bin/env python3
"""Datasheet curves from the datasheet runs"""

import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frames  # noqa: E402
import model_fit  # noqa: E402

CORNERS = ("tt", "slow", "fast")
THRESHOLD = re.compile(r"^thr_c(\d+)_mv = ([-+0-9.eE]+)$")
VSP_FOLDER = re.compile(r"^(\w+?)_vsp_([0-9.]+)$")


class SheetError(Exception):
    pass


def need(path):
    if not os.path.isfile(path):
        raise SheetError(f"missing {path}")
    return path


def read_table(path, columns):
    """Whitespace table with a header naming at least the columns"""
    with open(need(path)) as handle:
        lines = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    if not lines or any(name not in lines[0] for name in columns):
        raise SheetError(f"{path}: header lacks {', '.join(columns)}")
    index = [lines[0].index(name) for name in columns]
    rows = []
    for n, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(lines[0]):
            raise SheetError(f"{path}: line {n} has {len(fields)} fields")
        try:
            row = [float(fields[i]) for i in index]
        except ValueError as error:
            raise SheetError(f"{path}: line {n}: {error}") from error
        if any(math.isnan(v) for v in row):
            raise SheetError(f"{path}: line {n} is not a number")
        rows.append(row)
    if not rows:
        raise SheetError(f"{path}: no rows")
    return rows


def trip_of(folder, vdd):
    """Trip and set point of one whole-deck run"""
    try:
        figures = frames.evaluate(frames.read_frames(need(os.path.join(folder, "frames.txt"))), vdd)
    except frames.FrameError as error:
        raise SheetError(f"{folder}: {error}") from error
    if "trip_ua" not in figures:
        raise SheetError(f"{folder}: {figures.get('problem', 'no trip')}")
    return figures["trip_ua"], figures["setpoint_ua"]


def trip_points(vsp_runs, whole_runs, vdds, vsp_whole=0.94):
    """Trip and set point against VSP for each corner"""
    points = {corner: [] for corner in CORNERS}
    for name in sorted(os.listdir(vsp_runs)):
        match = VSP_FOLDER.match(name)
        if match and match.group(1) in points:
            corner = match.group(1)
            points[corner].append((float(match.group(2)), *trip_of(os.path.join(vsp_runs, name), vdds[corner])))
    for corner in CORNERS:
        points[corner].append((vsp_whole, *trip_of(os.path.join(whole_runs, corner), vdds[corner])))
        points[corner].sort()
        if len(points[corner]) < 2:
            raise SheetError(f"fewer than two set-point voltages at {corner}")
    return points


def thresholds(path):
    """Comparator threshold against trim code from a trim bench log"""
    found = {}
    with open(need(path)) as handle:
        for line in handle:
            match = THRESHOLD.match(line.strip())
            if match:
                found[int(match.group(1))] = float(match.group(2))
    if len(found) < 2:
        raise SheetError(f"{path}: fewer than two thresholds")
    return sorted(found.items())


def probit(iph, frames_n, above):
    """Trip and sigma of a decision-probability record, by a maximum-likelihood
    fit of a normal CDF to the counts"""
    import numpy as np
    from scipy.optimize import minimize
    from scipy.stats import norm

    iph, frames_n, above = (np.asarray(a, dtype=float) for a in (iph, frames_n, above))
    if len(iph) < 3 or not (len(iph) == len(frames_n) == len(above)):
        raise SheetError("a probability record needs three or more points of equal length")
    if np.any(frames_n <= 0) or np.any(above < 0) or np.any(above > frames_n) or np.any(np.isnan(iph)):
        raise SheetError("counts outside 0 to frames")
    share = above / frames_n
    if share.min() > 0.1 or share.max() < 0.9:
        raise SheetError("the record does not cross from below 10% to above 90%")
    order = np.argsort(iph)
    first_high = iph[order][np.argmax(share[order] >= 0.5)]
    if share[order][0] >= 0.5 or np.mean(share[iph > first_high]) < np.mean(share[iph < first_high]):
        raise SheetError("the probability falls with the photocurrent")

    # start from the 50% point and a tenth of the span
    span = float(iph.max() - iph.min())

    def cost(params):
        mu, log_sigma = params
        z = (iph - mu) / np.exp(log_sigma)
        return -np.sum(above * norm.logcdf(z) + (frames_n - above) * norm.logsf(z))

    best = minimize(cost, [first_high, np.log(span / 10)], method="Nelder-Mead",
                    options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 4000})
    if not best.success:
        raise SheetError(f"the probit fit did not converge: {best.message}")
    return float(best.x[0]), float(np.exp(best.x[1]))


def plot_all(runs, vsp_runs, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from scipy.stats import norm

    vdds = {"tt": 1.8, "slow": 1.62, "fast": 1.98}
    style = {"figsize": (4.2, 2.8), "dpi": 110}
    colours = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
    lines = {"tt": "-", "slow": "--", "fast": ":"}
    written = []

    def save(fig, name):
        fig.tight_layout()
        path = os.path.join(out, name)
        fig.savefig(path)
        plt.close(fig)
        written.append(path)
        print(f"datasheet: wrote {path}", file=sys.stderr)

    # trip against VSP
    print("datasheet: trip against VSP", file=sys.stderr)
    points = trip_points(os.path.join(vsp_runs, "trip_vsp"), os.path.join(runs, "whole"), vdds)
    fig, ax = plt.subplots(**style)
    for corner, rows in points.items():
        vsp = [r[0] for r in rows]
        ax.plot(vsp, [r[2] for r in rows], "--", color=colours[corner], lw=0.8)
        ax.plot(vsp, [r[1] for r in rows], "o", color=colours[corner], ms=3, label=corner)
    ax.set_xlabel("VSP (V)")
    ax.set_ylabel("trip (uA)")
    ax.legend(fontsize=7, title="points: trip, lines: Csp VSP / T", title_fontsize=6)
    save(fig, "trip_vsp.png")

    # start-up: trim code after each calibration frame
    print("datasheet: start-up", file=sys.stderr)
    fig, ax = plt.subplots(**style)
    for corner in CORNERS:
        rows = read_table(os.path.join(runs, "whole", corner, "calibration.txt"), ("time_us", "trim_code", "ready"))
        ax.step([r[0] for r in rows], [r[1] for r in rows], where="post", color=colours[corner], label=corner,
                ls=lines[corner], lw=1.2)
        ready = [r[0] for r in rows if r[2] > 0.5]
        if ready:
            ax.axvline(ready[0], color=colours[corner], lw=0.6, ls=":")
    ax.set_xlabel("time after EN (us); dotted: READY")
    ax.set_ylabel("trim code")
    ax.legend(fontsize=7)
    save(fig, "startup.png")

    # trim transfer
    print("datasheet: trim transfer", file=sys.stderr)
    fig, ax = plt.subplots(**style)
    for corner in CORNERS:
        rows = thresholds(os.path.join(runs, "core_trim", corner, "run.log"))
        ax.plot([r[0] for r in rows], [r[1] for r in rows], "o-", color=colours[corner], ms=3, label=corner)
    ax.set_xlabel("trim code")
    ax.set_ylabel("threshold at A - B (mV)")
    ax.legend(fontsize=7)
    save(fig, "trim_transfer.png")

    # decision probability, model
    print("datasheet: decision probability", file=sys.stderr)
    fig, ax = plt.subplots(**style)
    for corner in CORNERS:
        record = model_fit.read_csv(os.path.join(runs, "model", corner, "probability.csv"),
                                    ("iph_ua", "frames", "above"))
        trip, sigma = probit(record["iph_ua"], record["frames"], record["above"])
        print(f"datasheet: {corner} probit trip {trip:.5f} uA, sigma {1e3 * sigma:.2f} nA", file=sys.stderr)
        ax.plot(record["iph_ua"], record["above"] / record["frames"], ".", color=colours[corner], ms=2,
                label=f"{corner}: {trip:.4f} uA, {1e3 * sigma:.1f} nA")
        ax.plot(record["iph_ua"], norm.cdf((record["iph_ua"] - trip) / sigma), "-", color=colours[corner], lw=0.6)
    ax.set_xlabel("photocurrent (uA); lines: probit fit")
    ax.set_ylabel("P(ABOVE)")
    ax.legend(fontsize=7)
    save(fig, "probability.png")

    # bang-bang loop, model, typical
    print("datasheet: bang-bang loop", file=sys.stderr)
    record = model_fit.read_csv(os.path.join(runs, "model", "tt", "loop.csv"), ("frame", "laser_ma", "iph_ua", "above"))
    fig, ax = plt.subplots(**style)
    ax.plot(record["frame"], record["iph_ua"], lw=0.6)
    ax.set_xlabel("frame")
    ax.set_ylabel("monitor current (uA)")
    save(fig, "bangbang.png")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--runs", required=True, help="signoff sim folders of whole, trim and model (OUT/spec)")
    parser.add_argument("--vsp", required=True, help="signoff sim folders of trip at other VSP (OUT/spec)")
    parser.add_argument("-o", "--out", required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)
    try:
        plot_all(args.runs, args.vsp, args.out)
    except (SheetError, model_fit.FitError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
