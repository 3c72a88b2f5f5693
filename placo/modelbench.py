"""Command benches of the model: block runs for its parameters, then the model against the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from placo import measure
from placo.model import ModelError, load_parameters
from placo.scs import F0

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
ANGLES = (0, 30, 60, 75)


class BenchError(Exception):
    pass


# Block runs

def _inline(path, seen=()):
    """The file's lines with every file it includes written in place, and $ROOT filled in."""
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            target = (path.parent / match.group(1).strip("\"'")).resolve()
            if not target.is_file():
                raise BenchError(f"{path}: included file {target} is missing (run make)")
            if target in seen:
                raise BenchError(f"{path}: {target} includes itself")
            lines.append(f"* from {target.relative_to(ROOT)}")
            lines += _inline(target, seen + (target,))
            continue
        lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def run_deck(name, folder, parameters=None, decks=DECKS):
    """Run one deck of the folder decks with the corner's header, the cells' netlist and the given
    parameters, and return its figures."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run through signoff)")
    deck = decks / f"{name}.sp"
    if not deck.is_file():
        raise BenchError(f"{deck}: no such deck")
    title = deck.read_text().splitlines()[0]
    given = [f".param {key} = {value:.6g}" for key, value in (parameters or {}).items()]
    text = [title, f".include {header}", f".include {netlist}"] + given + _inline(deck)[1:]
    run = folder / f"{name}.sp"
    run.write_text("\n".join(text) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", run.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT).returncode
    figures, errors = {}, []
    for line in log.read_text(errors="replace").splitlines():
        if line.startswith("Error") or line.startswith("ERROR"):
            errors.append(line.strip())
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    if status != 0 or errors:
        raise BenchError(f"{name}: ngspice {'exited with ' + str(status) if status else 'reported errors'}: {'; '.join(errors[:3])} (see {log})")
    return figures


def _take(figures, name, deck):
    if name not in figures:
        raise BenchError(f"{deck}: printed no {name}")
    value = figures[name]
    if not math.isfinite(value):
        raise BenchError(f"{deck}: {name} is not finite")
    return value


# Parameters

def parameters(folder, jitter=True):
    """Block runs at this corner, gathered as the model's parameter table in the run folder."""
    combiner = run_deck("combiner", folder)
    drains = {f"cdrain{index}": 1e-12 * _take(combiner, f"cdrain{index}_pf", "combiner") for index in (1, 2)}
    branch = run_deck("branch", folder, drains)
    driver = run_deck("driver", folder) if jitter else None
    table = parameter_table(branch, combiner, driver)
    path = folder / "parameters.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path, table


def parameter_table(branch, combiner, driver=None):
    """The model's parameters from the figures that the block decks printed."""
    table = {"vdd": _take(branch, "vdd_v", "branch"), "frequency": F0, "branches": [], "combiner": {"load_ohm": 50.0}}
    period = 1 / F0
    amplitude = 1e-3 * _take(branch, "amplitude_ma", "branch")
    labels = ("neg", "zero", "pos")
    for index in (1, 2):
        # switch resistance V/I at 10 and 25 mA, as a line in the current
        low, high = _take(branch, f"ron{index}_10ma_ohm", "branch"), _take(branch, f"ron{index}_25ma_ohm", "branch")
        slope = (high - low) / 15e-3
        ron = low - slope * 10e-3
        # switching loss: the supply's energy less the load's, less the conduction loss of the
        # load's sine current (none in the zero-current run)
        conduction = (0.5 * ron * amplitude ** 2 + 4 / (3 * math.pi) * slope * amplitude ** 3) * period
        switching = []
        for label in labels:
            energy = _take(branch, f"esupply{index}_{label}_fj", "branch") - _take(branch, f"eload{index}_{label}_fj", "branch")
            if label != "zero":
                energy -= 1e15 * conduction
            switching.append(energy)
        table["branches"].append({
            "ron_ohm": ron,
            "ron_slope_ohm_per_ma": 1e-3 * slope,
            "cd_pf": _take(branch, f"cd{index}_pf", "branch"),
            "current_ma": [_take(branch, f"isw{index}_neg_ma", "branch"), 0.0, _take(branch, f"isw{index}_pos_ma", "branch")],
            "delay_ps": [_take(branch, f"delay{index}_{label}_ps", "branch") for label in labels],
            "switching_fj": switching,
            "rpark_ohm": _take(branch, f"rpark{index}_ohm", "branch")})
    for name in ("y11", "y12", "y21", "y22"):
        table["combiner"][f"{name}_ms"] = [_take(combiner, f"{name}_re_ms", "combiner"), _take(combiner, f"{name}_im_ms", "combiner")]
    for name in ("h1", "h2"):
        table["combiner"][name] = [_take(combiner, f"{name}_re", "combiner"), _take(combiner, f"{name}_im", "combiner")]
    table["combiner"]["cdrain_pf"] = [_take(combiner, f"cdrain{index}_pf", "combiner") for index in (1, 2)]
    if driver is not None:
        table["jitter_estimate_fs"] = _take(driver, "jitter_estimate_fs", "driver")
    return table


# The whole circuit

SIGNALS = ["out", "vddpa", "ipa", "vdd", "idd", "pd", "mode"]


def windows(time, waves, stimulus, vdd):
    """Each window of the stimulus with its output angle, checked to be awake and in the
    outphasing mode from the PD and MODE pins."""
    found = []
    for (start, stop), (_, theta) in zip(stimulus["windows"], stimulus["segments"]):
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise BenchError(f"window {start:g} to {stop:g} s holds no time step")
        if np.max(waves["pd"][inside]) > vdd / 2:
            raise BenchError(f"PD is high in the window {start:g} to {stop:g} s")
        if np.max(waves["mode"][inside]) > vdd / 2:
            raise BenchError(f"MODE is high in the window {start:g} to {stop:g} s")
        found.append((start, stop, round(theta)))
    angles = sorted(label for _, _, label in found)
    if angles != sorted(ANGLES):
        raise BenchError(f"the run holds the angles {angles}, not {list(ANGLES)}")
    return found


def whole(folder):
    """Output power and output-stage supply power of the transistors at each angle, from one run."""
    run_deck("whole", folder)
    return whole_figures(folder / "whole.txt", ROOT / "build" / "stimuli" / "model.json")


def whole_figures(waveforms, description):
    if not description.is_file():
        raise BenchError(f"{description}: no stimulus description (run make)")
    stimulus = json.loads(description.read_text())
    frequency = stimulus["frequency"]
    time, waves = measure.read_wrdata(waveforms, SIGNALS)
    vdd = float(np.median(waves["vdd"]))
    result = {}
    for start, stop, label in windows(time, waves, stimulus, vdd):
        pout = measure.load_power(time, waves["out"], frequency, start, stop)
        ppa = measure.supply_power(time, waves["vddpa"], waves["ipa"], frequency, start, stop)
        result[label] = (pout, ppa)
    return result


def single_prediction(folder):
    """The model's output power and drain efficiency in the single-branch mode, from block runs
    at this corner in the folder."""
    path, _ = parameters(folder, jitter=False)
    state = load_parameters(path).single()
    return {"model_single_dbm": measure.dbm(state.pout), "model_single_de_pct": 100 * state.drain_efficiency}


# Benches

def model_bench(folder):
    path, table = parameters(folder)
    amplifier = load_parameters(path)
    figures = {}
    for index, branch in enumerate(amplifier.branches, 1):
        currents, delays, losses = branch.currents, branch.delays, branch.losses
        span_ma = 1e3 * (currents[-1] - currents[0])
        figures[f"ron{index}_ohm"] = branch.resistance(10e-3)
        figures[f"ron{index}_slope_ohm_per_ma"] = 1e-3 * branch.ron_slope
        figures[f"cd{index}_pf"] = 1e12 * branch.cd
        figures[f"shift{index}_ps_per_ma"] = 1e12 * (delays[-1] - delays[0]) / span_ma
        switched = branch.cd + amplifier.combiner.drain[index - 1]
        figures[f"qd{index}_fc"] = 1e15 * switched * amplifier.vdd
        figures[f"qovl{index}_fc"] = 1e15 * (branch.loss(0.0) / amplifier.vdd - switched * amplifier.vdd)
        figures[f"esw{index}_fj"] = 1e15 * branch.loss(0.0)
        figures[f"esw{index}_fj_per_ma"] = 1e15 * (losses[-1] - losses[0]) / span_ma
    figures["skew_ps"] = 1e12 * (amplifier.branches[0].delay(0.0) - amplifier.branches[1].delay(0.0))
    figures["jitter_estimate_fs"] = table["jitter_estimate_fs"]

    model = {theta: amplifier.operate(theta) for theta in ANGLES}
    for theta, state in model.items():
        figures[f"model_pout{theta}_dbm"] = measure.dbm(state.pout)
        figures[f"model_de{theta}_pct"] = 100 * state.drain_efficiency
        figures[f"model_isw1_{theta}_ma"] = 1e3 * state.edge_current[0]
        figures[f"model_isw2_{theta}_ma"] = 1e3 * state.edge_current[1]
    figures["model_null_db"] = amplifier.null_db()
    figures["rpark1_ohm"] = amplifier.branches[0].rpark

    transistors = whole(folder)
    for theta in ANGLES:
        pout, ppa = transistors[theta]
        figures[f"pout{theta}_dbm"] = measure.dbm(pout)
        figures[f"de{theta}_pct"] = 100 * pout / ppa
    for theta in ANGLES[1:]:
        model_db = figures[f"model_pout{theta}_dbm"] - figures["model_pout0_dbm"]
        transistor_db = figures[f"pout{theta}_dbm"] - figures["pout0_dbm"]
        figures[f"model_backoff{theta}_db"] = -model_db
        figures[f"backoff{theta}_db"] = -transistor_db
        figures[f"diff{theta}_db"] = model_db - transistor_db
        figures[f"err{theta}_db"] = abs(model_db - transistor_db)
    return figures


def modelnull_bench(folder):
    path, _ = parameters(folder, jitter=False)
    amplifier = load_parameters(path)
    return {"null_db": amplifier.null_db(), "null_angle_deg": amplifier.null_angle(),
            "skew_ps": 1e12 * (amplifier.branches[0].delay(0.0) - amplifier.branches[1].delay(0.0)),
            "ron_ratio": amplifier.branches[0].ron / amplifier.branches[1].ron}


BENCHES = {"model": model_bench, "modelnull": modelnull_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        raise SystemExit(f"usage: python3 -m placo.modelbench {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        figures = BENCHES[argv[0]](folder)
    except (BenchError, ModelError, measure.MeasureError) as error:
        raise SystemExit(f"Error: {argv[0]}: {error}") from None
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
