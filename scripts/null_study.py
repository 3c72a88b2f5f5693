"""The 90-degree null study: each candidate of study/null_candidates.toml redrawn, extracted and run."""

import argparse
import concurrent.futures
import datetime
import json
import math
import re
import shutil
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from placo.combiner_design import netlist as combiner_netlist, reference as combiner_reference  # noqa: E402
from placo.modelbench import FIGURE  # noqa: E402
from device_tables import Z1, diffusion as shared_drains  # noqa: E402

F0 = 800e6
OMEGA = 2 * math.pi * F0
LIMIT = 10 ** (-25 / 20)
SAMPLES = 40
NOTES = ROOT / "doc" / "design_notes.rst"
START, END = ".. null-study table, written by scripts/null_study.py", ".. end of the null-study table"

# Device groups that a candidate scales, as file and instance names
# Stage 1 keeps one finger a device, because its stacks are drawn by hand, so it grows in height
# and the kit's latch-up rule (a well tie within 20 um) bounds it.
GROUPS = {
    "first": {"circuits/drv.sp": ["XP1N1", "XP1N2", "XP1P1", "XP1P2", "XN1N1", "XN1N2", "XN1P1", "XN1P2", "XN1P3"]},
    "early": {"circuits/drv.sp": ["XP2N", "XP2P", "XP3N", "XP3P", "XN2N", "XN2P", "XN3N", "XN3P"]},
    "late": {"circuits/drv.sp": ["XP4N", "XP4P", "XP5N", "XP5P", "XN4N", "XN4P", "XN5N", "XN5P"]},
    "pair": {"circuits/pa_stage.sp": ["XMN", "XMP"]},
    "switches": {"circuits/pd_ctl.sp": ["XHEAD1", "XHEAD2", "XFOOT1", "XFOOT2"],
                 "benches/branch.sp": ["XHDR1", "XHDR2", "XFTR1", "XFTR2"],
                 "benches/model/branch.sp": ["XHDR1", "XHDR2", "XFTR1", "XFTR2"],
                 "benches/model/driver.sp": ["XHDR1", "XHDR2", "XFTR1", "XFTR2"]},
    "receivers": {"circuits/rx.sp": ["XMP1", "XMN1", "XMNF", "XMP2", "XMN2"],
                  "benches/branch.sp": ["XRXN1", "XRXP1", "XRXN2", "XRXP2"],
                  "benches/model/branch.sp": ["XRXN1", "XRXP1", "XRXN2", "XRXP2"],
                  "benches/model/driver.sp": ["XRXN1", "XRXP1", "XRXN2", "XRXP2"]},
}
# The last stages and the pair grow in finger width rather than in finger count, because their
# wider rows would put their far PMOS fingers beyond the latch-up rule's reach of the well ties.
ONE_FINGER = {"XP1N1", "XP1N2", "XP1P1", "XP1P2", "XN1N1", "XN1N2", "XN1P1", "XN1P2"}
KEEP_FINGERS = {"XN1P3", "XP4N", "XP4P", "XP5N", "XP5P", "XN4N", "XN4P", "XN5N", "XN5P", "XMN", "XMP"}
MAX_FINGER = 4.5

# Runs of each candidate: bench, corners, samples, cores
RUNS = [
    ("null", "slow_cold", SAMPLES, 4),
    ("outphase", "typ,fast_hot,slow_hot", 0, 2),
    ("modelnull", "slow_cold,fast_hot", 0, 1),
    ("branch", "slow_cold,fast_hot", 0, 1),
    ("wake", "slow_cold,fast_hot", 0, 1),
]
FINAL_RUNS = [("pd", "fast_hot", 0, 1)]
TUNE_CORNERS = ("slow_cold", "fast_hot")

# The devices that a candidate scales, and the combiner, come from the study's base commit, so the
# study starts from the same sizes after one of its candidates has been adopted. Only those
# device lines are taken, so ports, blocks and benches added since the base stay as they are now.
BASE_DEVICES = {}
for group in GROUPS.values():
    for file, devices in group.items():
        BASE_DEVICES.setdefault(file, set()).update(devices)
BASE_FILES = ["circuits/combiner.sp"]


class StudyError(Exception):
    pass


# Netlist edits

def diffusion(width, fingers):
    """as, ad, ps, pd (um, um^2) for one finger or an even number with shared drains."""
    if fingers == 1:
        return width * Z1, width * Z1, 2 * (width + Z1), 2 * (width + Z1)
    return shared_drains(width, fingers)


def scaled_mos(line, factor):
    fields = line.split("$")[0].split()
    name = fields[0]
    params = {key: value for key, value in (item.split("=") for item in fields if "=" in item)}
    width, fingers = float(params["w"].rstrip("u")) * factor, int(params.get("ng", 1))
    if name in ONE_FINGER:
        new_fingers = 1
    elif name in KEEP_FINGERS:
        new_fingers = fingers
    else:
        target = float(params["w"].rstrip("u")) / fingers if fingers > 1 else MAX_FINGER
        new_fingers = max(2, 2 * math.ceil(width / target / 2)) if width > MAX_FINGER or fingers > 1 else 1
    finger = round(width / new_fingers / 0.005) * 0.005
    width = finger * new_fingers
    area_s, area_d, perimeter_s, perimeter_d = diffusion(width, new_fingers)
    params.update(w=f"{width:.6g}u", ng=str(new_fingers), **{"as": f"{area_s:.6g}p", "ad": f"{area_d:.6g}p",
                                                             "ps": f"{perimeter_s:.6g}u", "pd": f"{perimeter_d:.6g}u"})
    nodes = [item for item in fields[1:] if "=" not in item]
    order = ["w", "l", "ng", "as", "ad", "ps", "pd"]
    comment = f" ${line.split('$', 1)[1]}" if "$" in line else ""
    return " ".join([name] + nodes + [f"{key}={params[key]}" for key in order if key in params]) + comment


def edit_file(path, devices, change):
    lines = path.read_text().splitlines()
    found = set()
    for index, line in enumerate(lines):
        name = line.split()[0] if line.strip() else ""
        if name in devices:
            lines[index] = change(line)
            found.add(name)
    missing = set(devices) - found
    if missing:
        raise StudyError(f"{path}: no device {', '.join(sorted(missing))}")
    path.write_text("\n".join(lines) + "\n")


def set_parameter(line, key, value):
    pattern = re.compile(rf"(\s{re.escape(key)}=)\S+")
    if not pattern.search(line):
        raise StudyError(f"{line.split()[0]} has no parameter {key}")
    return pattern.sub(lambda match: match.group(1) + value, line)


def apply(candidate, tree):
    for group, factor in candidate.get("scale", {}).items():
        if group not in GROUPS:
            raise StudyError(f"{candidate['name']}: unknown group {group} (known: {', '.join(GROUPS)})")
        for file, devices in GROUPS[group].items():
            edit_file(tree / file, devices, lambda line, factor=factor: scaled_mos(line, factor))
        if group == "early":
            # the stage-2 source resistor keeps its RC with the wider stages 2 and 3, on the 10 nm grid
            edit_file(tree / "circuits/drv.sp", ["XRN2"], lambda line, factor=factor: set_parameter(
                line, "l", f"{round(float(re.search(r' l=([0-9.]+)u', line).group(1)) / factor, 2):.2f}u"))
    for target, value in candidate.get("set", {}).items():
        file, device, key = target.split(":")
        edit_file(tree / file, [device], lambda line, key=key, value=value: set_parameter(line, key, value))
    zm = candidate.get("zm", 40.0)
    cd = candidate.get("cd_pf", 0.60 + 0.55 * (candidate.get("scale", {}).get("pair", 1.0) - 1.0))
    if zm != 40.0 or cd != 0.60:
        (tree / "circuits/combiner.sp").write_text(combiner_netlist(zm, cd))
    # the combiner bench's ideal reference follows the candidate's design values
    (tree / "benches/model/combiner_design.sp").write_text(combiner_reference(zm, cd))


# Dead time

def device_width(path, name):
    line = next(line for line in path.read_text().splitlines() if line.split()[:1] == [name])
    return float(re.search(r" w=([0-9.]+)u", line).group(1)), int(re.search(r" ng=([0-9]+)", line).group(1))


def set_width(path, name, width):
    """Width of one device, on the finger grid, with its diffusion to match; returns the width set."""
    _, fingers = device_width(path, name)
    width = fingers * round(width / fingers / 0.005) * 0.005
    area_s, area_d, perimeter_s, perimeter_d = diffusion(width, fingers)
    values = {"w": f"{width:.6g}u", "as": f"{area_s:.6g}p", "ad": f"{area_d:.6g}p", "ps": f"{perimeter_s:.6g}u", "pd": f"{perimeter_d:.6g}u"}

    def change(line):
        for key, value in values.items():
            line = set_parameter(line, key, value)
        return line
    edit_file(path, [name], change)
    return width


def dead_times(tree, folder, step):
    """The rising and the falling edge's dead time, each the shorter of slow_cold and fast_hot (ps)."""
    out = folder / "tune" / f"step{step}"
    if run(["make", "layout"], tree, folder / "layout.log") != 0:
        raise StudyError(f"make layout failed while tuning (see {folder / 'layout.log'})")
    run(["signoff", "sim", "signoff/placo.toml", "branch", "--corner", ",".join(TUNE_CORNERS), "--samples", "0",
         "-j", str(len(TUNE_CORNERS)), "--out", str(out)], tree, folder / "tune.log")
    dead = []
    for name in ("dead_rise_min_ps", "dead_fall_min_ps"):
        values = [figures_of(out / "spec" / "branch" / corner).get(name) for corner in TUNE_CORNERS]
        if None in values:
            raise StudyError(f"the branch bench printed no {name} while tuning (see {out})")
        dead.append(min(values))
    return tuple(dead)


def tune(candidate, tree, folder, steps=12, tolerance=0.4):
    """Stage-2 widths of the GP chain set for the candidate's dead time, both edges.

    The pull-up sets the rising edge's dead time and the pull-down the falling edge's, nearly
    independently, so each is found by its own secant in the log of its width. Each edge's
    figure is its shorter dead time over slow_cold and fast_hot.
    """
    target = candidate.get("dead_ps")
    if target is None:
        return []
    path = tree / "circuits/drv.sp"
    # first guesses of the slope, ps for each unit of ln(width), from the stage-2 comment's 3 ps per 0.1u
    slope = {"XP2P": -50.0, "XP2N": 50.0}
    edge = {"XP2P": 0, "XP2N": 1}
    history = []
    previous = None
    for step in range(steps):
        widths = {name: device_width(path, name)[0] for name in slope}
        dead = dead_times(tree, folder, step)
        history.append((widths, dead))
        if all(abs(value - target) <= tolerance for value in dead):
            return history
        for name, index in edge.items():
            if previous and abs(math.log(widths[name] / previous[0][name])) > 1e-6:
                measured = (dead[index] - previous[1][index]) / math.log(widths[name] / previous[0][name])
                if measured * slope[name] > 0:
                    slope[name] = measured
            if abs(dead[index] - target) > tolerance:
                set_width(path, name, widths[name] * math.exp((target - dead[index]) / slope[name]))
        previous = (widths, dead)
    raise StudyError(f"dead times {history[-1][1]} ps after {steps} steps, against {target} ps")


# Runs

def base_text(base, name):
    shown = subprocess.run(["git", "show", f"{base}:{name}"], cwd=ROOT, capture_output=True, text=True)
    if shown.returncode != 0:
        raise StudyError(f"no {name} in the base commit {base}: {shown.stderr.strip()}")
    return shown.stdout


def prepare(candidate, folder, base):
    """A copy of the project for one candidate, with the scaled devices and the combiner of the base commit."""
    tree = folder / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    files = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True).stdout.split()
    for name in files:
        target = tree / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    for name in BASE_FILES:
        (tree / name).write_text(base_text(base, name))
    for name, devices in BASE_DEVICES.items():
        lines = {line.split()[0]: line for line in base_text(base, name).splitlines() if line.split()[:1] and line.split()[0] in devices}
        missing = devices - set(lines)
        if missing:
            raise StudyError(f"{name} of the base commit {base} has no {', '.join(sorted(missing))}")
        edit_file(tree / name, sorted(devices), lambda line, lines=lines: lines[line.split()[0]])
    (tree / "build").mkdir()
    (tree / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    for name in ("rtl", "seq", "stimuli"):
        if not (ROOT / "build" / name).is_dir():
            raise StudyError(f"build/{name} is missing (run make all first)")
        shutil.copytree(ROOT / "build" / name, tree / "build" / name, symlinks=True)
    apply(candidate, tree)
    return tree


def run(command, tree, log):
    with log.open("w") as output:
        status = subprocess.run(command, cwd=tree, stdout=output, stderr=subprocess.STDOUT).returncode
    return status


def figures_of(folder):
    """Every 'name = value' line of every log in a run folder."""
    found = {}
    for log in sorted(folder.glob("*.log")):
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                found[match.group(1)] = float(match.group(2))
    return found


def simulate(candidate, tree, jobs, runs=None):
    runs = runs or RUNS + (FINAL_RUNS if candidate.get("final") else [])
    processes = []
    for bench, corners, samples, cores in runs:
        out = tree / "build" / "study" / bench
        command = ["signoff", "sim", "signoff/placo.toml", bench, "--corner", corners, "--samples", str(samples),
                   "-j", str(max(1, cores * jobs // 8)), "--out", str(out)]
        log = tree / "build" / "study" / f"{bench}.log"
        log.parent.mkdir(parents=True, exist_ok=True)
        processes.append((bench, subprocess.Popen(command, cwd=tree, stdout=log.open("w"), stderr=subprocess.STDOUT)))
    for _, process in processes:
        process.wait()

    # signoff sim also exits non-zero for a missed row, so a run counts as failed only when its
    # folder printed no figure or reported an error
    runs_folder = tree / "build" / "study"
    result, failed = {}, []
    for bench, corners, samples, _ in runs:
        for corner in corners.split(","):
            names = [corner] + [f"{corner}_sample_{index}" for index in range(1, samples + 1)]
            for name in names:
                folder = runs_folder / bench / "spec" / bench / name
                result[f"{bench}/{name}"] = figures_of(folder) if folder.is_dir() else {}
                errors = [line for log in folder.glob("*.log") for line in log.read_text(errors="replace").splitlines()
                          if line.startswith(("Error", "ERROR"))] if folder.is_dir() else ["no run"]
                if not result[f"{bench}/{name}"] or errors:
                    failed.append(f"{bench} {name}")
                if bench == "modelnull" and (folder / "parameters.json").is_file():
                    result[f"{bench}/{name}/parameters"] = json.loads((folder / "parameters.json").read_text())
    return result, failed


# Figures of a candidate

def normal_tail(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def pass_probability(r_sys, sigma_r, needed=SAMPLES - 2):
    """Chance that at least 'needed' of 40 samples keep |r_sys + e| within the limit, e ~ N(0, sigma_r)."""
    if sigma_r <= 0:
        fail = 0.0 if r_sys <= LIMIT else 1.0
    else:
        fail = normal_tail((LIMIT - r_sys) / sigma_r) + normal_tail((LIMIT + r_sys) / sigma_r)
    passed = sum(math.comb(SAMPLES, k) * fail ** k * (1 - fail) ** (SAMPLES - k) for k in range(SAMPLES - needed + 1))
    return fail, passed


def branch_terms(parameters):
    """Mean switch resistance at 10 mA and edge shift per mA of the two branches."""
    resistance, shift = [], []
    for branch in parameters["branches"]:
        resistance.append(branch["ron_ohm"] + 10 * branch["ron_slope_ohm_per_ma"])
        currents, delays = branch["current_ma"], branch["delay_ps"]
        shift.append((delays[-1] - delays[0]) / (currents[-1] - currents[0]))
    return statistics.mean(resistance), statistics.mean(shift)


def summarise(candidate, raw):
    zm = candidate.get("zm", 40.0)
    bc = math.sin(math.radians(60)) * math.cos(math.radians(60)) / zm
    row = {"name": candidate["name"], "zm": zm}

    def take(key, name):
        value = raw.get(key, {}).get(name)
        return value if value is not None and math.isfinite(value) else None

    parameters = raw.get("modelnull/slow_cold/parameters")
    if parameters:
        resistance, shift = branch_terms(parameters)
        vf = 2 * parameters["vdd"] / math.pi
        row.update(r_ohm=resistance, k_ps_per_ma=shift,
                   expression_db=-20 * math.log10(bc * (resistance + OMEGA * shift * 1e-9 * vf)))
    row["model_db"] = take("modelnull/slow_cold", "null_db")
    fast = raw.get("modelnull/fast_hot/parameters")
    if fast:
        switched = [branch["cd_pf"] + drain for branch, drain in zip(fast["branches"], fast["combiner"]["cdrain_pf"])]
        energy = [branch["switching_fj"][1] for branch in fast["branches"]]
        row["esw_fast_fj"] = statistics.mean(energy)
        row["qovl_fast_fc"] = statistics.mean(e / fast["vdd"] - c * 1e3 * fast["vdd"] for e, c in zip(energy, switched))
    row["null_db"] = take("null/slow_cold", "null_db")
    depths = [take(f"null/slow_cold_sample_{index}", "null_db") for index in range(1, SAMPLES + 1)]
    skews = [take(f"null/slow_cold_sample_{index}", "skew_ps") for index in range(1, SAMPLES + 1)]
    if all(value is not None for value in depths + skews):
        row.update(samples_low=min(depths), samples_high=max(depths), samples_median=statistics.median(depths),
                   samples_pass=sum(depth >= 25.0 for depth in depths), sigma_skew_ps=statistics.stdev(skews))
        receivers = [take(f"null/slow_cold_sample_{index}", "rx_skew_ps") for index in range(1, SAMPLES + 1)]
        if all(value is not None for value in receivers):
            row["sigma_rx_skew_ps"] = statistics.stdev(receivers)
        if row["null_db"] is not None:
            r_sys = 10 ** (-row["null_db"] / 20)
            row["fail"], row["p38"] = pass_probability(r_sys, OMEGA * row["sigma_skew_ps"] * 1e-12 / 2)
    row["ptot_typ_mw"] = take("outphase/typ", "ptot0_mw")
    row["de0_fast_pct"] = take("outphase/fast_hot", "de0_pct")
    row["de60_fast_pct"] = take("outphase/fast_hot", "de60_pct")
    row["pout_slow_hot_dbm"] = take("outphase/slow_hot", "pout0_dbm")
    backoffs = [take(f"outphase/{corner}", "backoff60_db") for corner in ("typ", "fast_hot", "slow_hot")]
    if all(value is not None for value in backoffs):
        row["backoff_low_db"], row["backoff_high_db"] = min(backoffs), max(backoffs)
    row["de0_low_pct"] = min((v for v in (take(f"outphase/{c}", "de0_pct") for c in ("typ", "fast_hot", "slow_hot")) if v is not None), default=None)
    row["pout_low_dbm"] = min((v for v in (take(f"outphase/{c}", "pout0_dbm") for c in ("typ", "fast_hot", "slow_hot")) if v is not None), default=None)
    dead = [take(f"branch/{corner}", name) for corner in ("slow_cold", "fast_hot") for name in ("dead_rise_min_ps", "dead_fall_min_ps")]
    if all(value is not None for value in dead):
        row["dead_slow_ps"], row["dead_fast_ps"] = min(dead[:2]), min(dead[2:])
    row["sleep_balance_ua"] = take("wake/fast_hot", "sleep_idd_ua")
    wakes = [take(f"wake/{corner}", "wake_ns") for corner in ("slow_cold", "fast_hot")]
    row["wake_ns"] = max(wakes) if all(value is not None for value in wakes) else None
    margins = [take(f"wake/{corner}", name) for corner in ("slow_cold", "fast_hot")
               for name in ("wake_high_margin_v", "wake_low_margin_v")]
    row["wake_margin_v"] = min(margins) if all(value is not None for value in margins) else None
    row["sleep_pd_ua"] = take("pd/fast_hot", "idd_early_ua")
    return row


# Table in the design notes

COLUMNS = [
    ("Candidate", "name", "{}"), ("Zm (Ω)", "zm", "{:.0f}"), ("R (Ω)", "r_ohm", "{:.2f}"), ("k (ps/mA)", "k_ps_per_ma", "{:.2f}"),
    ("Null, expression / model / transistors (dB)", None, None), ("40 samples (dB)", None, None),
    ("σΔt, drains / receivers (ps)", None, None), ("Fail per sample", "fail", "{:.3g}"), ("P(38 of 40)", "p38", "{:.2g}"),
    ("Ptot typ (mW)", "ptot_typ_mw", "{:.1f}"), ("Sleep, balance / pd (µA)", None, None),
    ("DE 0° / 60° fast_hot (%)", None, None), ("Pout slow_hot (dBm)", "pout_slow_hot_dbm", "{:.2f}"),
    ("Back-off 60° (dB)", None, None), ("Dead time slow_cold / fast_hot (ps)", None, None),
    ("Stage-2 pull-up / pull-down (µm)", "stage2", "{}"), ("Qovl fast_hot (fC)", "qovl_fast_fc", "{:.0f}"), ("Wake (ns)", "wake_ns", "{:.1f}"), ("Drains within 0.3 V of the rails after sleep (V)", "wake_margin_v", "{:+.3f}"), ("Failed runs", "failed", "{}"),
]


def cell(row, key, form):
    value = row.get(key)
    return ("not tuned" if key == "stage2" else "fail") if value is None else form.format(value)


def cells_of(row):
    pairs = {
        "Null, expression / model / transistors (dB)": " / ".join(cell(row, key, "{:.1f}") for key in ("expression_db", "model_db", "null_db")),
        "40 samples (dB)": (f"{row['samples_low']:.1f} to {row['samples_high']:.1f}, median {row['samples_median']:.1f}, "
                            f"{row['samples_pass']} pass" if "samples_low" in row else "fail"),
        "Sleep, balance / pd (µA)": f"{cell(row, 'sleep_balance_ua', '{:.2f}')} / "
                                    f"{cell(row, 'sleep_pd_ua', '{:.2f}') if row.get('final') else 'not run'}",
        "σΔt, drains / receivers (ps)": f"{cell(row, 'sigma_skew_ps', '{:.1f}')} / "
                                        f"{cell(row, 'sigma_rx_skew_ps', '{:.1f}') if 'sigma_rx_skew_ps' in row else 'not measured'}",
        "DE 0° / 60° fast_hot (%)": f"{cell(row, 'de0_fast_pct', '{:.1f}')} / {cell(row, 'de60_fast_pct', '{:.1f}')}",
        "Back-off 60° (dB)": (f"{row['backoff_low_db']:.2f} to {row['backoff_high_db']:.2f}" if "backoff_low_db" in row else "fail"),
        "Dead time slow_cold / fast_hot (ps)": f"{cell(row, 'dead_slow_ps', '{:.1f}')} / {cell(row, 'dead_fast_ps', '{:.1f}')}",
    }
    return [pairs[title] if key is None else cell(row, key, form) for title, key, form in COLUMNS]


def table(rows, command, date):
    lines = [START, "", f"Written on {date} by {command}, each candidate on its own extracted core.", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for values in [[title for title, _, _ in COLUMNS]] + [cells_of(row) for row in rows]:
        lines.append("   * - " + values[0])
        lines += [f"     - {value}" for value in values[1:]]
    return "\n".join(lines + ["", END])


def write_notes(text):
    notes = NOTES.read_text()
    if START in notes:
        head, rest = notes.split(START, 1)
        if END not in rest:
            raise StudyError(f"{NOTES}: the study table has no end marker")
        notes = head + text + rest.split(END, 1)[1]
    else:
        raise StudyError(f"{NOTES}: no place for the study table (a line '{START}')")
    NOTES.write_text(notes)


def evaluate(candidate, folder, jobs, base):
    """Redraw, tune, extract and run one candidate, and store what it printed, failures too."""
    folder.mkdir(parents=True, exist_ok=True)
    failed, tuning, raw = [], [], {}
    try:
        tree = prepare(candidate, folder, base)
        tuning = tune(candidate, tree, folder)
        if run(["make", "layout"], tree, folder / "layout.log") != 0:
            raise StudyError(f"make layout failed (see {folder / 'layout.log'})")
        raw, failed = simulate(candidate, tree, jobs)
    except StudyError as error:
        print(f"null_study: {candidate['name']}: {error}", file=sys.stderr)
        failed = [str(error)]
    (folder / "figures.json").write_text(json.dumps({"candidate": candidate, "raw": raw, "failed": failed, "tuning": tuning}, indent=1) + "\n")


def finish(candidate, folder, jobs):
    """The finalist's runs on the tree of its stored evaluation."""
    stored = json.loads((folder / "figures.json").read_text())
    raw, failed = simulate(candidate, folder / "tree", jobs, FINAL_RUNS)
    stored["raw"].update(raw)
    stored["failed"] += failed
    stored["candidate"] = candidate
    (folder / "figures.json").write_text(json.dumps(stored, indent=1) + "\n")


def same(stored, candidate):
    """Whether a stored evaluation is of this candidate; being a finalist only adds runs."""
    return {**stored, "final": False} == {**candidate, "final": False}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("candidates", type=Path)
    parser.add_argument("--only", help="comma-separated candidate names; the others keep their stored figures")
    parser.add_argument("-j", "--jobs", type=int, default=8, help="cores for each candidate's runs")
    parser.add_argument("--parallel", type=int, default=2, help="candidates evaluated at once")
    parser.add_argument("--table-only", action="store_true", help="rewrite the table from stored figures")
    args = parser.parse_args(argv)
    study_file = tomllib.loads(args.candidates.read_text())
    base, candidates = study_file["base"], study_file["candidate"]
    names = [candidate["name"] for candidate in candidates]
    if len(set(names)) != len(names):
        raise SystemExit("null_study: candidate names repeat")
    chosen = set(args.only.split(",")) if args.only else set(names)
    if chosen - set(names):
        raise SystemExit(f"null_study: no candidate {', '.join(sorted(chosen - set(names)))}")
    study = ROOT / "build" / "null-study"

    # each candidate's runs leave cores idle while it is tuned and extracted, so two share the machine
    # a finalist evaluated before it was one only needs the finalists' runs
    if not args.table_only:
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.parallel) as pool:
            futures = []
            for candidate in candidates:
                folder = study / candidate["name"]
                stored = folder / "figures.json"
                if candidate["name"] not in chosen:
                    continue
                record = json.loads(stored.read_text()) if stored.is_file() else None
                if (record and candidate.get("final") and same(record["candidate"], candidate) and not record["failed"]
                        and not record["raw"].get("pd/fast_hot") and (folder / "tree").is_dir()):
                    futures.append(pool.submit(finish, candidate, folder, args.jobs))
                else:
                    futures.append(pool.submit(evaluate, candidate, folder, args.jobs, base))
            for future in futures:
                future.result()

    rows, status = [], 0
    for candidate in candidates:
        stored = study / candidate["name"] / "figures.json"
        if not stored.is_file():
            raise SystemExit(f"null_study: {candidate['name']} has no stored figures (run it first)")
        record = json.loads(stored.read_text())
        if not same(record["candidate"], candidate) or record["candidate"].get("final", False) != candidate.get("final", False):
            raise SystemExit(f"null_study: {candidate['name']} changed since its figures were stored (run it again)")
        row = summarise(candidate, record["raw"])
        row["failed"] = "; ".join(record["failed"]) or "none"
        row["final"] = candidate.get("final", False)
        if record.get("tuning"):
            widths = record["tuning"][-1][0]
            row["stage2"] = f"{widths['XP2P']:.3g} / {widths['XP2N']:.3g}"
        status |= bool(record["failed"])
        rows.append(row)
        print(json.dumps(row))
    command = ("``scripts/null_study.py study/null_candidates.toml --table-only``, from the figures that "
               "``make null-study`` stored" if args.table_only else f"``make null-study{' ONLY=' + args.only if args.only else ''}``")
    write_notes(table(rows, command, datetime.date.today().isoformat()))
    return status


if __name__ == "__main__":
    sys.exit(main())
