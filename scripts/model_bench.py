#!/usr/bin/env python3
"""cesint model bench: block runs, then the real-number model's records"""

import math
import os
import re
import subprocess
import sys

import model_fit
from model_fit import FitError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = {
    "frontend": "benches/model/frontend.sp",
    "noise": "benches/noise.sp",
    "trim": "benches/model/trim.sp",
}
SOURCES = ["model/cesint_model.sv", "rtl/cesint_ctrl.sv", "benches/model/records.sv"]
WINDOW_NS = 200.0
SIGMA_RAW_MV = 5.0
CALIBRATIONS = 1000
LOOP_FRAMES = 4000
SWEEP_POINTS = 61
SWEEP_FRAMES = 200


def progress(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


# decks

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)


def subckt_names(path):
    with open(path) as handle:
        return {m.group(1).lower() for m in map(SUBCKT.match, handle) if m}


def inline(path, cells, seen=()):
    """A deck's lines with its includes inlined and the listed cells' own copies dropped"""
    if path in seen:
        raise FitError(f"{path} includes itself")
    if not os.path.isfile(path):
        raise FitError(f"no file {path}")
    lines = []
    dropping = False
    with open(path) as handle:
        for line in handle:
            if dropping:
                dropping = not ENDS.match(line)
                continue
            subckt = SUBCKT.match(line)
            if subckt and subckt.group(1).lower() in cells:
                dropping = True
                continue
            include = INCLUDE.match(line)
            if include:
                target = include.group(1).strip("\"'").replace("$ROOT", ROOT)
                if not os.path.isabs(target):
                    target = os.path.join(os.path.dirname(path), target)
                lines += inline(os.path.normpath(target), cells, seen + (path,))
                continue
            lines.append(line if line.endswith("\n") else line + "\n")
    if dropping:
        raise FitError(f"{path}: .subckt without .ends")
    return lines


def assemble(deck, header, netlist):
    """The deck as a run at this corner: its title, the corner's header and cells, then its body"""
    lines = inline(os.path.join(ROOT, deck), subckt_names(netlist))
    return [lines[0], f".include {header}\n", f".include {netlist}\n"] + lines[1:]


def run_deck(name, header, netlist, workdir):
    path = os.path.join(workdir, f"{name}.sp")
    log = os.path.join(workdir, f"{name}.log")
    with open(path, "w") as handle:
        handle.writelines(assemble(DECKS[name], header, netlist))
    progress(f"ngspice {name}")
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", path], cwd=workdir, stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FitError(f"ngspice {name} exited with {result.returncode}, see {log}")
    with open(log, errors="replace") as handle:
        for line in handle:
            if re.search(r"\berror\b", line, re.IGNORECASE) and "no error" not in line.lower():
                raise FitError(f"ngspice {name}: {line.strip()}")
    return log


# block runs to model parameters

def block_parameters(workdir, header, netlist):
    front = model_fit.read_figures(run_deck("frontend", header, netlist, workdir),
                                   ["reset_v", "col_reset_v", "vsp_v", "qsp_pc", "c_sp_pf", "slew_v_per_us",
                                    "c_node_pf", "ac_gain", "tau_ns", "i_sink_ua"])
    sweep = model_fit.read_columns(os.path.join(workdir, "follower_dc.txt"), 2)
    follower = model_fit.follower_fit(sweep[:, 0], sweep[:, 1], front["reset_v"])
    noise = model_fit.read_figures(run_deck("noise", header, netlist, workdir),
                                   ["cmp_mv", "sampled_mv", "setpoint_ktc_mv", "shot_mv", "sigma_mv"])
    trim = model_fit.read_figures(run_deck("trim", header, netlist, workdir), ["vcm_v"] + model_fit.TRIM_NAMES)

    # trim: each bit's weight against mid-scale, and HALF's
    fit = model_fit.weight_fit(trim)
    weights = fit["weights_mv"]
    if front["c_sp_pf"] <= 0 or front["slew_v_per_us"] <= 0 or front["c_node_pf"] <= front["c_sp_pf"]:
        raise FitError("set-point charge, node capacitance or slew out of range")

    params = {
        "C_NODE_PF": front["c_node_pf"],
        "C_SP_PF": front["c_sp_pf"],
        "VSP_V": front["vsp_v"],
        "V_RESET_V": front["reset_v"],
        "GAIN": follower["gain"],
        "COL_RESET_V": follower["col_reset_v"],
        "COL_MIN_V": follower["col_min_v"],
        "TAU_NS": front["tau_ns"],
        "I_SINK_UA": front["i_sink_ua"],
        "C_COL_PF": front["i_sink_ua"] / front["slew_v_per_us"],
        "OFFSET_MV": fit["offset_mv"],
        **{f"W{bit}_MV": weight for bit, weight in enumerate(weights)},
        "W_HALF_MV": fit["half_mv"],
        "SIGMA_KTC_MV": math.hypot(noise["sampled_mv"], noise["setpoint_ktc_mv"]),
        "SIGMA_CMP_MV": noise["cmp_mv"],
    }
    extra = {"slew_v_per_us": front["slew_v_per_us"], "ac_gain": front["ac_gain"],
             "vcm_v": trim["vcm_v"], "noise_sigma_mv": noise["sigma_mv"],
             "thresholds_mv": {(code, half): trim[model_fit.trim_name(code, half)]
                               for code, half in model_fit.TRIM_POINTS}}
    return params, extra


def weights_of(params):
    return [params[f"W{bit}_MV"] for bit in range(model_fit.BITS)]


def step_mv(params, low=31, high=33):
    return model_fit.step_mv(params["OFFSET_MV"], weights_of(params), params["W_HALF_MV"], low, high)


# model records

def run_records(workdir, params, seed):
    """Compile and run the three records; the window that the model measured between S1 and S2"""
    image = os.path.join(workdir, "records.vvp")
    setpoint = 1e3 * params["C_SP_PF"] * params["VSP_V"] / WINDOW_NS
    mv_per_ua = params["GAIN"] * WINDOW_NS / params["C_NODE_PF"]
    sigma_mv = math.sqrt(params["SIGMA_KTC_MV"] ** 2 + params["SIGMA_CMP_MV"] ** 2)
    # sweep sized by the step over the whole array, which a slip in a bit cannot cancel
    half = (2.0 * abs(step_mv(params, 0, 63)) + 5.0 * sigma_mv) / mv_per_ua
    sweep = dict(params, SEED=seed,
                 SWEEP_FROM_UA=setpoint - half, SWEEP_STEP_UA=2.0 * half / (SWEEP_POINTS - 1),
                 SWEEP_POINTS=SWEEP_POINTS, SWEEP_FRAMES=SWEEP_FRAMES,
                 LOOP_FRAMES=LOOP_FRAMES, CALIBRATIONS=CALIBRATIONS, SIGMA_RAW_MV=SIGMA_RAW_MV)
    defines = []
    for name, value in sweep.items():
        defines.append(f"-Precords.{name}={value:d}" if isinstance(value, int) else f"-Precords.{name}={value:.9g}")
    progress("iverilog records")
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", image, *defines,
                             *[os.path.join(ROOT, source) for source in SOURCES]],
                            capture_output=True, text=True)
    with open(os.path.join(workdir, "iverilog.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FitError(f"iverilog exited with {result.returncode}, see iverilog.log")
    for record in ("probability", "loop", "calibration"):
        progress(f"record {record}")
        result = subprocess.run(["vvp", "-n", image, f"+record={record}", f"+out={record}.csv"], cwd=workdir,
                                capture_output=True, text=True)
        with open(os.path.join(workdir, f"{record}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        done = re.search(rf"records: {record} done at \S+ us, window ([0-9.]+) ns", result.stdout)
        if result.returncode != 0 or not done:
            raise FitError(f"record {record} failed, see {record}.log")
        window = float(done.group(1))
        if abs(window - WINDOW_NS) > 1.0:
            raise FitError(f"record {record}: window {window} ns, not the frame's {WINDOW_NS} ns")
    return window


def write_trim_transfer(workdir, params, thresholds):
    """Threshold at A - B against code, HALF low: the model's sum of weights and the comparator's measured points"""
    with open(os.path.join(workdir, "trim_transfer.csv"), "w") as handle:
        handle.write("code,model_mv,measured_mv\n")
        for code in range(64):
            model = model_fit.threshold_mv(code, params["OFFSET_MV"], weights_of(params), params["W_HALF_MV"])
            measured = f"{thresholds[(code, False)]:.5f}" if (code, False) in thresholds else ""
            handle.write(f"{code},{model:.5f},{measured}\n")


def main():
    try:
        workdir = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"model: {error.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    seed_text = os.environ.get("SIGNOFF_SEED") or "1"
    try:
        seed = int(seed_text)
        progress(f"corner {corner}, runs in {workdir}")
        params, extra = block_parameters(workdir, header, netlist)
        for name, value in params.items():
            progress(f"{name} = {value:.5g}")
        window = run_records(workdir, params, seed)
        write_trim_transfer(workdir, params, extra["thresholds_mv"])
        figures = {}
        figures.update(model_fit.probability_figures(
            model_fit.read_csv(os.path.join(workdir, "probability.csv"), ("iph_ua", "frames", "above"))))
        figures.update(model_fit.loop_figures(
            model_fit.read_csv(os.path.join(workdir, "loop.csv"), ("frame", "laser_ma", "iph_ua", "above"))))
        figures.update(model_fit.calibration_figures(
            model_fit.read_csv(os.path.join(workdir, "calibration.csv"),
                               ("run", "raw_offset_mv", "code", "residual_mv", "ready_us"))))

        # noiseless search at the fitted offset, beside the noisy calibrations
        search = model_fit.search_residual_mv(params["OFFSET_MV"], weights_of(params), params["W_HALF_MV"])
        progress(f"noiseless search: code {search[0]}, residual {search[1]:+.4f} mV; "
                 f"noisy worst {figures['cal_worst_mv']:.4f} mV")
    except (FitError, ValueError, OSError, subprocess.SubprocessError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # figures
    block = {
        "gain": params["GAIN"], "i_sink_ua": params["I_SINK_UA"], "sigma_cmp_mv": params["SIGMA_CMP_MV"],
        "sigma_ktc_mv": params["SIGMA_KTC_MV"], "step_mv": step_mv(params), "offset_mv": params["OFFSET_MV"],
        **{f"w{bit}_mv": weight for bit, weight in enumerate(weights_of(params))}, "w_half_mv": params["W_HALF_MV"],
        "search_code": search[0], "search_residual_mv": search[1],
        "c_sp_pf": params["C_SP_PF"], "c_node_pf": params["C_NODE_PF"], "reset_v": params["V_RESET_V"],
        "col_reset_v": params["COL_RESET_V"], "col_min_v": params["COL_MIN_V"], "tau_ns": params["TAU_NS"],
        "slew_v_per_us": extra["slew_v_per_us"], "c_col_pf": params["C_COL_PF"],
        "window_ns": window, "setpoint_ua": 1e3 * params["C_SP_PF"] * params["VSP_V"] / window,
        "mv_per_ua": params["GAIN"] * window / params["C_NODE_PF"],
    }
    for name, value in list(block.items()) + list(figures.items()):
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
