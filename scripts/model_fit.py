#!/usr/bin/env python3
"""Model parameters from block runs, and figures of the model's records"""

import csv
import math
import os
import re

import numpy as np


class FitError(Exception):
    pass


# ngspice logs

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(path, names):
    """Last value printed as 'name = number' for each name; all must be there"""
    if not os.path.isfile(path):
        raise FitError(f"no log at {path}")
    values = {}
    with open(path, errors="replace") as handle:
        for line in handle:
            match = FIGURE.match(line)
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    figures = {name: values[name] for name in names}
    for name, value in figures.items():
        if math.isnan(value) or math.isinf(value):
            raise FitError(f"{path}: {name} is {value}")
    return figures


def read_columns(path, count):
    """Numeric table of whitespace-separated columns"""
    if not os.path.isfile(path):
        raise FitError(f"no table at {path}")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if len(fields) != count:
                raise FitError(f"{path}: line {number} has {len(fields)} fields, not {count}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError as error:
                raise FitError(f"{path}: line {number}: {error}") from error
    if len(rows) < 10:
        raise FitError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FitError(f"{path}: a value is not a number")
    return table


# follower

def follower_fit(pd, col, v_reset, span=0.2, floor=0.0):
    """Gain over the window below the reset level, COL at reset, and COL's floor.

    The gain is the secant slope of COL against PD from v_reset - span to
    v_reset. COL stops following at the highest PD below that span where its
    local slope has fallen to half the gain, or else at the node's floor;
    COL there is the lowest level that the model lets it reach.
    """
    pd = np.asarray(pd, dtype=float)
    col = np.asarray(col, dtype=float)
    if pd.size < 10 or pd.size != col.size:
        raise FitError("follower sweep is too short")
    if np.any(np.diff(pd) <= 0):
        raise FitError("follower sweep does not rise")
    low = v_reset - span
    if pd[0] > floor or low < floor or v_reset > pd[-1]:
        raise FitError(f"follower sweep {pd[0]:.3f} to {pd[-1]:.3f} V misses {floor:.3f} to {v_reset:.3f} V")
    col_reset = float(np.interp(v_reset, pd, col))
    gain = (col_reset - float(np.interp(low, pd, col))) / span
    if not 0.3 < gain < 1.2:
        raise FitError(f"follower gain {gain:.3f} is not a follower's")
    slope = np.gradient(col, pd)
    knee = np.nonzero((pd < low) & (pd >= floor) & (slope < 0.5 * gain))[0]
    cutoff = float(pd[knee[-1]]) if knee.size else floor
    return {"gain": gain, "col_reset_v": col_reset, "col_min_v": float(np.interp(cutoff, pd, col)),
            "pd_knee_v": cutoff}


# trim

MID_CODE = 32
BITS = 6
# mid-scale, each code that differs from it in one bit, and mid-scale with HALF high
TRIM_POINTS = ((32, False), (33, False), (34, False), (36, False), (40, False), (48, False), (31, False),
               (32, True))


def trim_name(code, half=False):
    return f"thr_c{code}_half_mv" if half else f"thr_c{code}_mv"


TRIM_NAMES = [trim_name(code, half) for code, half in TRIM_POINTS]


def code_bits(code):
    if not 0 <= code < 2 ** BITS:
        raise FitError(f"trim code {code} is outside 0 to {2 ** BITS - 1}")
    return [(code >> bit) & 1 for bit in range(BITS)]


def threshold_mv(code, offset_mv, weights_mv, half_mv, half=False):
    """A - B at which a strobe flips: -offset + sum of (b_i - m_i) w_i + HALF w_h, m the mid-scale code.

    The same equation as threshold_mv in model/cesint_model.sv.
    """
    if len(weights_mv) != BITS:
        raise FitError(f"{len(weights_mv)} trim weights, not {BITS}")
    shift = sum((bit - mid) * weight for bit, mid, weight in zip(code_bits(code), code_bits(MID_CODE), weights_mv))
    return -offset_mv + shift + (half_mv if half else 0.0)


def step_mv(offset_mv, weights_mv, half_mv, low=31, high=33):
    """Threshold's move per code from code low to code high, HALF low"""
    return (threshold_mv(high, offset_mv, weights_mv, half_mv)
            - threshold_mv(low, offset_mv, weights_mv, half_mv)) / (high - low)


def weight_fit(figures, points=TRIM_POINTS):
    """Offset, the six bit weights and HALF's weight from decision thresholds, by least squares.

    Each threshold is a row of threshold_mv's equation. Nothing assumes the
    weights binary, rising or positive, but the codes must separate every
    bit and HALF, so the system has full rank.
    """
    rows, values = [], []
    for code, half in points:
        name = trim_name(code, half)
        if name not in figures:
            raise FitError(f"no {name}")
        value = float(figures[name])
        if not math.isfinite(value):
            raise FitError(f"{name} is {value}")
        rows.append([1.0] + [bit - mid for bit, mid in zip(code_bits(code), code_bits(MID_CODE))]
                    + [1.0 if half else 0.0])
        values.append(value)
    matrix = np.array(rows)
    if np.linalg.matrix_rank(matrix) < BITS + 2:
        raise FitError(f"thresholds at {', '.join(trim_name(c, h) for c, h in points)} do not separate every bit")
    solution, _, _, _ = np.linalg.lstsq(matrix, np.array(values), rcond=None)
    return {"offset_mv": -float(solution[0]), "weights_mv": [float(w) for w in solution[1:BITS + 1]],
            "half_mv": float(solution[BITS + 1])}


def search_code(offset_mv, weights_mv, half_mv):
    """Code that the noiseless search ends at with A = B, HALF high in its strobes"""
    code = 0
    for bit in range(BITS - 1, -1, -1):
        trial = code | (1 << bit)
        if threshold_mv(trial, offset_mv, weights_mv, half_mv, half=True) < 0.0:
            code = trial
    return code


def search_residual_mv(offset_mv, weights_mv, half_mv):
    """Code of the noiseless search and the offset that it leaves at the sampled difference, HALF low"""
    code = search_code(offset_mv, weights_mv, half_mv)
    return code, -threshold_mv(code, offset_mv, weights_mv, half_mv)


# records

def read_csv(path, columns):
    """Rows of a record, each column numeric"""
    if not os.path.isfile(path):
        raise FitError(f"no record at {path}")
    with open(path, newline="") as handle:
        reader = csv.reader(line for line in handle if not line.startswith("#"))
        header = next(reader, None)
        if header is None or tuple(header) != tuple(columns):
            raise FitError(f"{path}: header is {header}, not {','.join(columns)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(columns):
                raise FitError(f"{path}: line {number} has {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError as error:
                raise FitError(f"{path}: line {number}: {error}") from error
            if not all(math.isfinite(value) for value in values):
                raise FitError(f"{path}: line {number} is not a number")
            rows.append(values)
    if not rows:
        raise FitError(f"{path}: no rows")
    return {name: np.array([row[k] for row in rows]) for k, name in enumerate(columns)}


def normal_cdf(x):
    return 0.5 * (1.0 + np.vectorize(math.erf)(np.asarray(x) / math.sqrt(2.0)))


def probit(current, frames, ones):
    """50% point and sigma of P(ABOVE) against current, by maximum likelihood"""
    current = np.asarray(current, dtype=float)
    frames = np.asarray(frames, dtype=float)
    ones = np.asarray(ones, dtype=float)
    if np.any(frames <= 0) or np.any(ones < 0) or np.any(ones > frames):
        raise FitError("decision counts out of range")
    if np.any(np.diff(current) <= 0):
        raise FitError("sweep current does not rise")
    share = ones / frames
    if share[0] > 0.05 or share[-1] < 0.95:
        raise FitError(f"sweep does not bracket the trip: {share[0]:.2f} to {share[-1]:.2f}")

    # start from the crossings of 16, 50 and 84%
    def crossing(level):
        index = int(np.argmax(share >= level))
        if index == 0:
            return current[0]
        x0, x1, y0, y1 = current[index - 1], current[index], share[index - 1], share[index]
        return x0 + (level - y0) * (x1 - x0) / (y1 - y0)
    mu = crossing(0.5)
    sigma = max(0.5 * (crossing(0.841) - crossing(0.159)), 0.25 * float(np.min(np.diff(current))))

    # Newton steps on the binomial log-likelihood in (mu, log sigma)
    params = np.array([mu, math.log(sigma)])

    def loglike(p):
        z = (current - p[0]) / math.exp(p[1])
        prob = np.clip(normal_cdf(z), 1e-12, 1 - 1e-12)
        return float(np.sum(ones * np.log(prob) + (frames - ones) * np.log(1 - prob)))

    for _ in range(60):
        best = loglike(params)
        step = np.array([1e-4 * math.exp(params[1]), 1e-4])
        grad = np.zeros(2)
        hess = np.zeros((2, 2))
        for i in range(2):
            e_i = np.eye(2)[i] * step[i]
            grad[i] = (loglike(params + e_i) - loglike(params - e_i)) / (2 * step[i])
            for j in range(2):
                e_j = np.eye(2)[j] * step[j]
                hess[i, j] = (loglike(params + e_i + e_j) - loglike(params + e_i - e_j)
                              - loglike(params - e_i + e_j) + loglike(params - e_i - e_j)) / (4 * step[i] * step[j])
        try:
            delta = -np.linalg.solve(hess, grad)
        except np.linalg.LinAlgError:
            break
        scale = 1.0
        while scale > 1e-3 and loglike(params + scale * delta) < best:
            scale *= 0.5
        if scale <= 1e-3:
            break
        params = params + scale * delta
        if abs(delta[0]) < 1e-7 * max(1.0, abs(params[0])) and abs(delta[1]) < 1e-6:
            break
    mu, sigma = float(params[0]), math.exp(params[1])
    if not current[0] < mu < current[-1]:
        raise FitError(f"fitted trip {mu:.4f} lies outside the sweep")
    return mu, sigma


def probability_figures(record):
    trip, sigma = probit(record["iph_ua"], record["frames"], record["above"])
    return {"trip_ua": trip, "scurve_sigma_na": 1e3 * sigma, "scurve_width_na": 1e3 * 2.5631 * sigma}


def loop_figures(record, settle=100):
    """Limit cycle of the bang-bang loop once it has first crossed the trip"""
    above = record["above"]
    current = record["iph_ua"]
    if not np.all((above == 0) | (above == 1)):
        raise FitError("ABOVE is not 0 or 1 in the loop record")
    first = int(np.argmax(above == 1))
    if above[first] != 1:
        raise FitError("the loop never reached the set point")
    start = first + settle
    if len(above) - start < 200:
        raise FitError(f"the loop record keeps {len(above) - start} frames after settling")
    held = current[start:]
    flips = int(np.count_nonzero(np.diff(above[start:])))
    if flips == 0:
        raise FitError("ABOVE never changes once the loop has settled")
    return {
        "loop_settle_frames": first,
        "loop_mean_ua": float(np.mean(held)),
        "loop_pp_ua": float(np.max(held) - np.min(held)),
        "loop_sigma_ua": float(np.std(held)),
        "loop_period_frames": 2.0 * held.size / flips,
    }


def calibration_figures(record):
    """Worst residual offset of the calibrations, and their spread"""
    ready = record["ready_us"]
    if np.any(ready <= 0):
        raise FitError(f"{int(np.count_nonzero(ready <= 0))} calibrations never raised READY")
    residual = record["residual_mv"]
    return {
        "cal_worst_mv": float(np.max(np.abs(residual))),
        "cal_mean_mv": float(np.mean(residual)),
        "cal_sigma_mv": float(np.std(residual)),
        "cal_over_3mv": int(np.count_nonzero(np.abs(residual) > 3.0)),
        "cal_ready_max_us": float(np.max(ready)),
        "calibrations": int(residual.size),
    }
