"""Markdown tables of a sign-off run's rows and of the benches' other figures, for the README."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(?:$|from=|at=)")

# Figures the design review asks for, beside the locked rows
REVIEW = {
    "outphase": ["dead1_rise_ps", "dead1_fall_ps", "dead2_rise_ps", "dead2_fall_ps", "qovl1_fc", "qovl2_fc", "ptot0_mw", "ripple_mv",
                 "vdd_ripple_mv", "wake_ns", "first_edge_ns", "ipa_peak_ma"],
    "null": ["null_db"],
    "wake": ["sleep_d1_v", "sleep_vssp1_v", "wake_dmax_v", "wake_dmin_v"],
    "pd": ["idd_vdd_ua", "idd_vddpa_ua"],
    "pdentry": ["dmax_v", "dmin_v"],
    "pdpulse": ["restart_ns", "dmax_v", "dmin_v"],
    "combiner": ["g1_60_ms", "b1_60_ms", "g2_60_ms", "b2_60_ms", "g1_90_ms", "b1_90_ms", "g2_90_ms", "b2_90_ms"],
    "branch": ["dead1_rise_ps", "dead1_fall_ps", "dead2_rise_ps", "dead2_fall_ps", "cd1_pf", "ron1_ohm",
               "ron1_level_ohm", "gp1_low_v", "gn1_high_v"],
    "seqflow": ["setup_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_slow_ns", "hold_slack_fast_ns",
                "antenna_violations", "clock_gate_cells"],
    "model": ["model_pout0_dbm", "model_de0_pct", "model_de60_pct", "model_backoff60_db", "model_backoff75_db",
              "diff30_db", "diff60_db", "diff75_db", "model_null_db", "shift1_ps_per_ma", "qovl1_fc", "skew_ps",
              "jitter_estimate_fs", "rpark1_ohm"],
    "single": ["ppa_mw", "pdd_mw", "ptot_mw", "te_pct", "wake_dmax_v", "wake_dmin_v", "entry_dmax_v", "entry_dmin_v",
               "model_single_dbm", "diff_single_db"],
    "modes": ["outphase_pout_dbm", "outphase_ptot_mw", "outphase_te_pct", "single_te_pct"],
}


def figures(folder):
    """Every 'name = number' line of a run's deck log and post-step log."""
    found = {}
    for log in ("run.log", "post.log", "command.log"):
        path = folder / log
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = VALUE.match(line)
                if match:
                    found[match[1].lower()] = float(match[2])
    return found


# benches that hold no instance of the drawn core
BLOCK_BENCHES = {"combiner", "rxloop", "rxstart"}
LOGIC_BENCHES = {"seqbench", "seqreset", "seqflow"}


def benches_of_rows(configs):
    """Row name -> bench name, from the configurations and the files they include."""
    found = {}
    for path in configs:
        data = tomllib.loads(Path(path).read_text())
        if "include" in data:
            found.update(benches_of_rows([data["include"]]))
        for row in data.get("spec", []):
            found[row["name"]] = row["figure"].split(".")[0]
    return found


def view(bench, netlist):
    if bench in LOGIC_BENCHES:
        return "logic: RTL and gate netlist" if bench != "seqflow" else "logic: routed block"
    if bench == "model":
        return "model against the whole circuit (extracted core), parameters from block runs"
    if bench == "modelnull":
        return "model, parameters from block runs on the extracted core"
    if bench == "pd":
        return "extracted core, sequencer's gate netlist, other blocks schematic"
    if netlist == "layout":
        return "extracted core"
    if bench in BLOCK_BENCHES:
        return "schematic"
    return "extracted core" if netlist == "configured" else "extracted core, other blocks schematic"


def row_table(spec, configs):
    path = spec / "values.csv"
    if not path.is_file():
        raise SystemExit(f"{path}: no values from a sign-off run")
    benches = benches_of_rows(configs)
    lines = ["| Row | Corner | Value | Unit | View |", "|---|---|---|---|---|"]
    # a row judged sample by sample is given as the range of its samples
    samples = {}
    with open(path, newline="") as stream:
        for entry in csv.DictReader(stream):
            value = float(entry["value"])
            where = view(benches.get(entry["row"], ""), entry["netlist"])
            sample = re.match(r"^(.*) sample \d+$", entry["where"])
            if sample:
                key = (entry["row"], sample[1], entry["unit"], where)
                if key not in samples:
                    samples[key] = []
                    lines.append(key)
                samples[key].append(value)
                continue
            lines.append(f"| {entry['row']} | {entry['where']} | {value:.4g} | {entry['unit']} | {where} |")
    for index, line in enumerate(lines):
        if isinstance(line, tuple):
            row, corner, unit, where = line
            values = samples[line]
            lines[index] = f"| {row} | {corner}, {len(values)} samples | {min(values):.4g} to {max(values):.4g} | {unit} | {where} |"
    return "\n".join(lines)


def review_table(spec):
    lines = ["| Bench | Figure | " + " | ".join(["typ", "slow_cold", "slow_hot", "fast_hot"]) + " |", "|---|---|---|---|---|---|"]
    for bench, names in REVIEW.items():
        runs = {corner: figures(spec / bench / corner) for corner in ("typ", "slow_cold", "slow_hot", "fast_hot")}
        for name in names:
            cells = [f"{runs[corner][name]:.4g}" if name in runs[corner] else "" for corner in runs]
            if any(cells):
                lines.append(f"| {bench} | {name} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/placo/spec", help="the spec folder of a signoff run")
    parser.add_argument("--config", default="signoff/placo.toml", help="the configuration of that run")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.spec)
    sys.stdout.write(row_table(spec, [arguments.config]) + "\n\n" + review_table(spec) + "\n")


if __name__ == "__main__":
    main()
