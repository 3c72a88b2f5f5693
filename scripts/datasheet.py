#!/usr/bin/env python3
"""Generates doc/datasheet.rst and its plots from one sign-off run of signoff/placo.toml.

Usage: python3 scripts/datasheet.py PROJECT [--doc doc]
PROJECT is the checkout that ran `signoff run signoff/placo.toml` (for CI, the fresh clone); its
build/signoff/placo folder, its stimuli and its git commit are read, and nothing is simulated.
"""

import argparse
import csv
import datetime
import json
import math
import os
import statistics
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent))
from results_table import figures  # noqa: E402
from placo import measure  # noqa: E402
from placo.model import load_parameters  # noqa: E402

CORNERS = ("typ", "slow_cold", "slow_hot", "fast_hot")
COLOURS = {"typ": "tab:blue", "slow_cold": "tab:purple", "slow_hot": "tab:red", "fast_hot": "tab:orange"}
# slow_cold and slow_hot share the 1.0 V supply and lie close together
STYLES = {"typ": "-", "slow_cold": "--", "slow_hot": "-", "fast_hot": "-"}


class DatasheetError(Exception):
    pass


# Run data

class Run:
    def __init__(self, project):
        self.project = project.resolve()
        self.root = self.project / "build" / "signoff" / "placo"
        self.spec = self.root / "spec"
        report = self.root / "report.json"
        if not report.is_file():
            raise DatasheetError(f"{report}: no sign-off report; run signoff/placo.toml there first")
        self.report = json.loads(report.read_text())
        self.verdict = self.report.get("verdict", "unknown")
        self.date = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d")
        commit = subprocess.run(["git", "-C", str(self.project), "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True)
        if commit.returncode != 0:
            raise DatasheetError(f"{self.project}: not a git checkout, so the run cannot be named")
        self.commit = commit.stdout.strip()
        self.name = f"sign-off run of commit {self.commit} ({self.date})"
        self._cache = {}
        self._rows = None

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self._cache:
            folder = self.spec / bench / corner
            self._cache[key] = figures(folder) if folder.is_dir() else {}
        return self._cache[key]

    def value(self, bench, corner, name):
        return self.figures(bench, corner).get(name)

    def samples(self, bench, corner, name):
        values = []
        for folder in sorted(self.spec.glob(f"{bench}/{corner}_sample_*")):
            found = figures(folder)
            if name not in found:
                raise DatasheetError(f"{folder}: {name} missing")
            values.append(found[name])
        return values

    def row_entries(self, row):
        """The run's values of one row, each with its corner and any at-conditions in 'where'."""
        if self._rows is None:
            path = self.spec / "values.csv"
            if not path.is_file():
                raise DatasheetError(f"{path}: no row values")
            with open(path, newline="") as stream:
                self._rows = list(csv.DictReader(stream))
        return [entry for entry in self._rows if entry["row"] == row]


def limits(project):
    """Figure -> (min, max) of the rows that gate, from the configuration and its locked limits."""
    found = {}
    for path in (project / "signoff" / "placo.limits.toml", project / "signoff" / "placo.toml"):
        for row in tomllib.loads(path.read_text()).get("spec", []):
            if row.get("stretch"):
                continue
            found.setdefault(row["figure"], (row.get("min"), row.get("max")))
    return found


# Tables

def number(value, digits=3):
    if value is None:
        return ""
    if value == 0:
        return "0"
    magnitude = math.floor(math.log10(abs(value)))
    places = max(0, digits - 1 - magnitude)
    return f"{value:.{places}f}"


def limit_text(bounds, unit):
    if not bounds:
        return ""
    low, high = bounds
    if low is not None and high is not None:
        return f"{number(low)} to {number(high)}"
    if low is not None:
        return f"≥ {number(low)}"
    return f"≤ {number(high)}"


# The phases of PD against CLK that the wake-up benches run: the outphase, wake and single decks drop PD
# 0.5 ns before a CLK rising edge, and the row wake_late_phase runs the wake deck with PD at 22.9 ns.
EARLY_PHASE = "PD falling 0.5 ns before a CLK rising edge"
LATE_PHASE = "PD falling 0.1 ns before a CLK falling edge"
OTHER_PHASES = "Other phases of PD against CLK add up to one CLK period (5 ns)."


def row_value(run, row, corner):
    """A row's value at one corner from the run's row values, or None where the row did not run there."""
    entries = run.row_entries(row)
    if not entries:
        raise DatasheetError(f"values.csv: no row {row}")
    found = [float(entry["value"]) for entry in entries if entry["where"].split()[0] == corner]
    if len(found) > 1:
        raise DatasheetError(f"values.csv: row {row} has {len(found)} values at {corner}")
    return found[0] if found else None


def late_phase_wake(run, corner):
    return row_value(run, "wake_late_phase", corner)


def total_efficiency(run, corner, angle):
    pout = run.value("outphase", corner, f"pout{angle}_dbm")
    total = run.value("outphase", corner, f"ptot{angle}_mw")
    if pout is None or total is None:
        return None
    return 100 * 10 ** (pout / 10) / total


def supplies(project):
    """Corner -> supply voltage, from the locked limits."""
    corners = tomllib.loads((project / "signoff" / "placo.limits.toml").read_text()).get("corner", [])
    return {corner["name"]: corner["vdd"] for corner in corners}


def overlap_table(run):
    """Each branch's overlap charge per cycle from the model bench, and its power as a share of the
    output stage's supply power at 0 degrees in the outphase bench."""
    stimulus = run.project / "build" / "stimuli" / "outphase.json"
    if not stimulus.is_file():
        raise DatasheetError(f"{stimulus}: no stimulus, so the carrier is not known")
    frequency = json.loads(stimulus.read_text())["frequency"]
    volts = supplies(run.project)
    rows = []
    for corner in CORNERS:
        charges = [run.value("model", corner, f"qovl{branch}_fc") for branch in (1, 2)]
        stage = run.value("outphase", corner, "ppa0_mw")
        if None in charges or stage is None:
            continue
        shares = [100 * 1e-15 * charge * volts[corner] * frequency / (1e-3 * stage) for charge in charges]
        rows.append([corner, *(number(charge) for charge in charges), number(stage), *(number(share) for share in shares)])
    if not rows:
        raise DatasheetError("no corner printed both the model's overlap charges and the outphase bench's VDDPA power")
    return list_table(["Corner", "Branch 1 (fC)", "Branch 2 (fC)", "VDDPA power at 0° (mW)", "Branch 1 share (%)",
                       "Branch 2 share (%)"], rows)


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines


def corner_table(run, bounds, entries):
    """Each entry is (label, bench, figure or function, unit), and for a function the figure whose
    rows give its limit may follow; min, typ and max over the corners run."""
    rows = []
    for label, bench, figure, unit, *limit_of in entries:
        values = {}
        for corner in CORNERS:
            value = figure(run, corner) if callable(figure) else run.value(bench, corner, figure)
            if value is not None:
                values[corner] = value
        if not values:
            raise DatasheetError(f"{bench}: no corner printed {label}")
        ran = ", ".join(values) if len(values) < len(CORNERS) else "all four"
        low, high = min(values.values()), max(values.values())
        if limit_of:
            bound = bounds.get(limit_of[0])
        else:
            bound = None if callable(figure) else bounds.get(f"{bench}.{figure}")
        rows.append([label, number(low), number(values.get("typ")), number(high), unit, ran,
                     limit_text(bound, unit)])
    return list_table(["Parameter", "Min", "Typ", "Max", "Unit", "Corners", "Limit"], rows, [34, 9, 9, 9, 7, 18, 11])


def sample_table(run, entries):
    rows = []
    for label, bench, corner, figure, unit in entries:
        values = run.samples(bench, corner, figure)
        if not values:
            raise DatasheetError(f"{bench}: no samples at {corner}")
        rows.append([label, corner, str(len(values)), number(statistics.mean(values)),
                     number(statistics.stdev(values)), number(min(values)), number(max(values)), unit])
    return list_table(["Parameter", "Corner", "Samples", "Mean", "Sigma", "Min", "Max", "Unit"], rows)


# Plots

def plot_angle(run, path):
    figure, (power, efficiency) = plt.subplots(1, 2, figsize=(8, 3.2))
    angles = np.arange(0, 86, 1.0)
    for corner in CORNERS:
        parameters = run.spec / "model" / corner / "parameters.json"
        if not parameters.is_file():
            raise DatasheetError(f"{parameters}: the model bench left no parameters")
        amplifier = load_parameters(parameters)
        states = [amplifier.operate(angle) for angle in angles]
        colour = COLOURS[corner]
        style = STYLES[corner]
        power.plot(angles, [measure.dbm(state.pout) for state in states], style, color=colour, label=corner)
        efficiency.plot(angles, [100 * state.drain_efficiency for state in states], style, color=colour)
        points = [0, 30, 60, 75]
        found = run.figures("model", corner)
        power.plot(points, [found[f"pout{angle}_dbm"] for angle in points], "o", color=colour, markersize=4)
        efficiency.plot(points, [found[f"de{angle}_pct"] for angle in points], "o", color=colour, markersize=4)
    power.set_xlabel("output angle (degrees)")
    power.set_ylabel("output power (dBm)")
    power.set_ylim(-15, 13)
    efficiency.set_xlabel("output angle (degrees)")
    efficiency.set_ylabel("drain efficiency (%)")
    efficiency.set_ylim(0, 80)
    for axes in (power, efficiency):
        axes.set_xlim(0, 90)
        axes.grid(alpha=0.3)
    power.legend(fontsize=7, loc="lower left")
    figure.suptitle("lines: model; dots: whole circuit, extracted core", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by scripts/datasheet.py from the {run.name}"})
    plt.close(figure)


def plot_wake(run, path):
    figure, axes = plt.subplots(figsize=(6, 3.2))
    curves = [("outphase", corner, "-", corner, "outphase.txt", measure.read_ramp_wake) for corner in CORNERS]
    curves += [("wake", corner, ":", f"{corner}, after a long sleep", "wake.txt", measure.read_wake)
               for corner in ("slow_cold", "fast_hot")]
    for bench, corner, style, label, name, read in curves:
        data = run.spec / bench / corner / name
        if not data.is_file():
            raise DatasheetError(f"{data}: the {bench} bench left no waveform")
        woken = read(data.parent)
        level = 20 * np.log10(np.maximum(woken.amplitudes / woken.final, 1e-3))
        axes.plot(1e9 * (woken.ends - woken.released), level, style, color=COLOURS[corner], label=label)
    axes.axhline(-1.0, color="grey", linestyle="--", linewidth=0.8)
    axes.set_xlabel("time after PD falls (ns)")
    axes.set_ylabel("output amplitude to final (dB)")
    axes.set_xlim(25, 50)
    axes.set_ylim(-40, 3)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by scripts/datasheet.py from the {run.name}"})
    plt.close(figure)


def plot_null(run, path):
    transistors = sorted(run.samples("null", "slow_cold", "null_db"))
    model = sorted(run.samples("modelnull", "slow_cold", "null_db"))
    systematic = run.value("null", "slow_cold", "null_db")
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.plot(range(1, len(transistors) + 1), transistors, "o", markersize=4, label="whole circuit, extracted core")
    axes.plot(range(1, len(model) + 1), model, "s", markersize=3, fillstyle="none", label="model")
    axes.axhline(25.0, color="grey", linestyle="--", linewidth=0.8, label="25 dB")
    if systematic is not None:
        axes.axhline(systematic, color="tab:blue", linestyle=":", linewidth=0.8, label="no mismatch")
    axes.set_xlabel("sample, sorted")
    axes.set_ylabel("null at 90 degrees (dB)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90, metadata={"Description": f"generated by scripts/datasheet.py from the {run.name}"})
    plt.close(figure)


# Open rows

def pending_rows(project):
    rows = []
    for line in (project / "signoff" / "pending").read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        rows.append((key, reason.strip()))
    return rows


def best_figure(run, key):
    """The best value that the run printed for a pending row, or an empty string."""
    parts = key.split(":")
    if len(parts) != 3 or parts[1] != "spec":
        return ""
    values = run.row_entries(parts[2])
    if not values:
        return "not run"
    numbers = [float(entry["value"]) for entry in values]
    if parts[2] == "null_90deg":
        samples = run.samples("null", "slow_cold", "null_db")
        reached = sum(sample >= 25.0 for sample in samples)
        return (f"{reached} of {len(samples)} samples reach 25 dB (share {numbers[0]:.3f}); best sample "
                f"{max(samples):.1f} dB, no mismatch {run.value('null', 'slow_cold', 'null_db'):.1f} dB")
    return f"{max(numbers):.4g} {values[0]['unit']}"


# The sheet

PINS = [
    ["S1", "input", "phase 1, 800 MHz square wave, 0 to VDD, from a 50 Ω source"],
    ["S2", "input", "phase 2; S1 leads S2 by twice the output angle"],
    ["PD", "input", "power-down, high to sleep; asynchronous to CLK"],
    ["CLK", "input", "200 MHz sequencer clock, 0 to VDD"],
    ["MODE", "input", "high for the single-branch mode, taken when a wake-up starts and held until the next sleep"],
    ["OUT", "output", "RF output into 50 Ω, no DC path"],
    ["VDD", "supply", "receivers, drivers, sequencer and power-down control"],
    ["VDDPA", "supply", "both output pairs"],
    ["VSS", "ground", ""],
]


def sheet(run):
    bounds = limits(run.project)
    out = []
    add = out.extend

    add(["Placo datasheet", "===============", "",
         "Placo is an 800 MHz Chireix outphasing transmit amplifier macro on IHP SG13G2 for the radio of a "
         "wearable health patch. Two constant-envelope square waves drive two voltage-mode class-D branches, and "
         "a lumped quarter-wave combiner with Chireix compensation sums them into 50 Ω. S1 leads S2 by twice "
         "the output angle θ, so the output power follows cos²θ. Between bursts the macro sleeps with its rail "
         "connected and wakes on a fixed sequence.", "",
         f"This sheet was generated by ``scripts/datasheet.py`` from the {run.name} of ``signoff/placo.toml``, "
         f"which ended SIGNOFF {run.verdict}. Every figure below is from that run unless it says otherwise, and names its "
         "view: the whole circuit with the drawn core extracted (the receivers, ``pd_ctl`` and the combiner as "
         "schematics), a block schematic, or the model. The run covers the four corners of the specification "
         "(typ: tt, 1.2 V, 27 C; slow_cold: ss, 1.0 V, −20 C; slow_hot: ss, 1.0 V, 85 C; fast_hot: ff, 1.32 V, "
         "85 C; passives at wcs on the slow corners and bcs on the fast one) and 40 fixed-seed mismatch samples "
         "where a row asks for them (10 for the dead-time spreads of the ``branch`` bench, which gate nothing).", ""])

    add(["Pins", "----", ""])
    add(list_table(["Pin", "Type", "Function"], PINS, [10, 10, 60]))
    add(["", "Operating conditions", "--------------------", ""])
    add(list_table(["Parameter", "Range", "Note"], [
        ["Supply VDD = VDDPA", "1.0 to 1.32 V", "one rail; the output pairs have their own pins"],
        ["Temperature", "−20 to 85 C", ""],
        ["Carrier", "800 MHz", "S1 and S2 constant-envelope square waves"],
        ["Load", "50 Ω", "at OUT"],
        ["Sequencer clock", "200 MHz", "must run for four cycles after PD rises, see below"],
    ], [30, 20, 50]))
    add(["", "Every whole-circuit figure below is simulated with the package model of ``benches/package.sp`` at the "
         "pins: 1 nH and 0.1 Ω in series with each of VDD, VDDPA and VSS, from ideal supplies at the board. The "
         "outputs and inputs return to the board's ground, so the die's ground moves with the VSS wire. The macro "
         "holds its own decoupling: ``pa_decap`` between VDDPA and VSS (187 pF of MIM, 62 pF more behind 2.5 Ω, "
         "and the rail fed from the pin through 0.49 Ω, which damps the resonance with the bond wires) and "
         "``vdd_decap`` between VDD and VSS (140 pF of thick-oxide NMOS and 47 pF more behind 3 Ω). The series "
         "resistor drops about 6 mV of the pairs' average current at fast_hot, and its loss is inside the drain "
         "efficiency, which is read at the VDDPA pin.", "",
         "The macro's MIM totals about 255,000 µm² (``pa_decap`` 165,888 µm², the driver rails' decoupling "
         "52,272 µm², the combiner 36,308 µm²), which is more than the kit recommends for a whole chip "
         "(174,800 µm², rule MIM.gR). DRC checks each drawn cell alone, so the chip's integrator must account for "
         "this.", ""])

    add(["", "Sleep and wake-up", "-----------------", "",
         "The sequencer runs on CLK. In sleep the clock stops at the first gate behind the CLK pin, and the kit's "
         "clock-gate cell gates it again in front of the flip-flops. When PD falls, both open and a two-flop "
         "synchroniser passes PD to the sequence, which takes the first "
         "two CLK rising edges. The edges below are counted from the change of PD, give or take the one edge "
         "of the synchroniser's uncertainty.", ""])
    add(list_table(["Step", "Edge", "Action"], [
        ["wake-up", "3", "MODE is taken; rx_en rises for both receivers, or for receiver 2 alone in single-branch mode"],
        ["", "5", "drv_en rises, the driver chains are powered"],
        ["", "7", "the clamps release and the drivers' data path is enabled in the same edge; "
         "in single-branch mode branch 1 stays parked"],
        ["sleep entry", "none", "PD rising parks both branches at once (drains pulled low, no clock needed)"],
        ["", "3", "the clamps assert and the data path is disabled (two edges of synchroniser, then the step)"],
        ["", "4", "driver power and rx_en are removed; the clock stops on the following falling edge"],
    ], [16, 10, 74]))
    add(["", "The clock must therefore run for four cycles after PD rises. If it stops earlier, both branches "
         "stay parked with their drains low, which draws no static current, and the entry completes once the clock "
         "returns. A PD pulse of any width runs the whole entry before the next wake-up starts. The power-on "
         "reset holds the sequencer in sleep, with the clamps asserted and the branches parked, while the rail "
         "comes up.", ""])

    wake_rows = [
        (f"Wake-up time after a rail ramp, to output within 1 dB of final, {EARLY_PHASE}",
         "outphase", "wake_ns", "ns"),
        (f"PD falling to first drain edge, after a rail ramp, {EARLY_PHASE}", "outphase", "first_edge_ns", "ns"),
        ("Peak output-stage current before the first edge", "outphase", "ipa_peak_ma", "mA"),
        (f"Wake-up time after a long sleep, {EARLY_PHASE}", "wake", "wake_ns", "ns"),
        (f"Wake-up time after a long sleep, {LATE_PHASE}", "wake", late_phase_wake, "ns", "wake.wake_ns"),
        ("Output power after wake-up", "wake", "final_dbm", "dBm"),
        ("Drain voltage in a long sleep", "wake", "sleep_d1_v", "V"),
        ("Highest drain voltage, wake-up after a long sleep", "wake", "wake_dmax_v", "V"),
        ("Lowest drain voltage, wake-up after a long sleep", "wake", "wake_dmin_v", "V"),
        ("Sleep current, both supplies", "pd", "idd_ua", "µA"),
        ("Sleep current, VDD", "pd", "idd_vdd_ua", "µA"),
        ("Sleep current, VDDPA", "pd", "idd_vddpa_ua", "µA"),
        ("Highest drain voltage, PD entered at full output", "pdentry", "dmax_v", "V"),
        ("Lowest drain voltage, PD entered at full output", "pdentry", "dmin_v", "V"),
        ("Highest drain voltage, 12 ns PD pulse and restart", "pdpulse", "dmax_v", "V"),
        ("Lowest drain voltage, 12 ns PD pulse and restart", "pdpulse", "dmin_v", "V"),
        ("Restart after a 12 ns PD pulse, to output within 1 dB, PD falling 1 ns before a CLK falling edge", "pdpulse", "restart_ns", "ns"),
    ]
    add(["Whole circuit with the extracted core. The sleep current is read 100 to 200 ns after a rail ramp, the larger of two windows while it still falls, with "
         "PD high and the clock and both phases running, with the sequencer as its gate netlist from the flow's "
         "synthesis on the kit's standard-cell SPICE. The other benches run the sequencer's RTL through d_cosim, "
         "which draws no current. The long-sleep rows start from the drains and switched rails at their leakage "
         "balance, found at each corner by a block run (``wake`` bench). In sleep a keeper in ``pd_ctl`` "
         "sinks a share of a replica's PMOS off current from each drain, which holds the drains and their DC "
         "blocks below VDD/2 instead of near VDD, so the first edges after the clamps release ring little.", ""])
    add(corner_table(run, bounds, wake_rows))
    add(["", "PD is asynchronous to CLK. Each wake-up row names the phase of PD against CLK at which it was run. "
         + OTHER_PHASES, ""])

    add(["", "Sequencer timing", "----------------", "",
         "The sequencer goes through the kit's stock OpenROAD flow to a routed block and is timed on its "
         "parasitics at the slow (1.08 V, 125 C) and fast (1.32 V, −40 C) Liberty corners with a 5% derate. "
         "The kit's slow Liberty stops at 1.08 V, so timing at the 1.0 V end of the supply range is covered only "
         "by the cosimulation of the RTL in the whole-circuit benches, not by static timing.", ""])
    logic = [[label, number(run.value(bench, "typ", name)), unit] for label, bench, name, unit in (
        ("Worst setup slack, slow and fast corners", "seqflow", "setup_slack_ns", "ns"),
        ("Worst hold slack, slow and fast corners", "seqflow", "hold_slack_ns", "ns"),
        ("Detailed-route violations", "seqflow", "route_violations", ""),
        ("Self-checking testbench failures", "seqbench", "failures", ""),
        ("Outputs unknown after reset (RTL and gate netlist)", "seqreset", "unknown_outputs", ""),
    )]
    add(list_table(["Parameter", "Value", "Unit"], logic, [60, 15, 15]))

    add(["", "RF performance", "--------------", "",
         "Whole circuit with the extracted core, at 0 and 60 degrees. Drain efficiency counts the output pairs' "
         "supply VDDPA alone; total efficiency is the output power over both supplies, so it includes the "
         "receivers and drivers.", ""])
    add(corner_table(run, bounds, [
        ("Output power at 0°", "outphase", "pout0_dbm", "dBm"),
        ("Output power at 60°", "outphase", "pout60_dbm", "dBm"),
        ("Back-off at 60°", "outphase", "backoff60_db", "dB"),
        ("Drain efficiency at 0°", "outphase", "de0_pct", "%"),
        ("Drain efficiency at 60°", "outphase", "de60_pct", "%"),
        ("Total efficiency at 0°", "outphase", lambda run, corner: total_efficiency(run, corner, 0), "%"),
        ("Total efficiency at 60°", "outphase", lambda run, corner: total_efficiency(run, corner, 60), "%"),
        ("Supply power at 0°, both supplies", "outphase", "ptot0_mw", "mW"),
        ("Driver and receiver supply power at 0°", "outphase", "pdd0_mw", "mW"),
        ("Ripple at the pairs' supply, peak to peak", "outphase", "ripple_mv", "mV"),
        ("Ripple of VDD at the die, peak to peak", "outphase", "vdd_ripple_mv", "mV"),
        ("Null at 90°, no mismatch", "null", "null_db", "dB"),
        ("Dead time at the drain's rising edge, shorter branch", "branch", "dead_rise_min_ps", "ps"),
        ("Dead time at the drain's falling edge, shorter branch", "branch", "dead_fall_min_ps", "ps"),
    ]))
    add(["", "The dead-time rows give the delay between the mid-swing crossings of a pair's two gates, so a "
         "positive value means that the gates switch in the right order, not that the pair never conducts at "
         "once. The overlap charge below is the charge that both devices of a pair pass together in each "
         "cycle, taken from the model's branch runs as the supply charge at zero load current less the drain "
         "charge. Its share is that charge times VDD and the carrier frequency, over the VDDPA power at "
         "0 degrees.", ""])
    add(overlap_table(run))
    add(["", ".. image:: datasheet_angle.png", "   :alt: output power and drain efficiency against the output angle", "",
         "Output power and drain efficiency against the output angle. The lines are the model with the "
         "parameters of each corner's block runs, and the dots the whole circuit at 0, 30, 60 and 75 degrees in "
         "the model bench's own transient.", "",
         ".. image:: datasheet_wake.png", "   :alt: output envelope during wake-up", "",
         "Output envelope during wake-up, per RF period, relative to its final value, from the rail ramp "
         "(start of the ``outphase`` bench) and from the state of a long sleep (``wake`` bench), both with "
         + EARLY_PHASE + ". Nothing comes out in the "
         "first 30 ns, while the receivers start and the drivers are powered.", ""])

    add(["Single-branch mode", "------------------", "",
         "With MODE high at the start of a wake-up, branch 1 stays parked with its drain held at VSS by its NMOS, "
         "which turns its quarter-wave line into an open at OUT, and branch 2 drives the load alone from S2. S1 "
         "is ignored. The output is about 6 dB below full power at a little over half the supply power, for "
         "constant-envelope traffic at a few dBm. A change of MODE while awake takes effect at the next wake-up. "
         "Whole circuit with the extracted core, woken from the state of a long sleep, run, and put to sleep "
         "(``single`` bench).", ""])
    add(corner_table(run, bounds, [
        ("Output power", "single", "pout_dbm", "dBm"),
        ("Drain efficiency", "single", "de_pct", "%"),
        ("Total efficiency", "single", "te_pct", "%"),
        ("Supply power, both supplies", "single", "ptot_mw", "mW"),
        (f"Wake-up time after a long sleep, {EARLY_PHASE}", "single", "wake_ns", "ns"),
        ("Parked drain, largest excursion from VSS", "single", "parked_v", "V"),
        ("Output change after MODE falls while awake", "single", "toggle_db", "dB"),
        ("Highest drain voltage, wake-up and running", "single", "wake_dmax_v", "V"),
        ("Lowest drain voltage, wake-up and running", "single", "wake_dmin_v", "V"),
        ("Highest drain voltage, sleep entry", "single", "entry_dmax_v", "V"),
        ("Lowest drain voltage, sleep entry", "single", "entry_dmin_v", "V"),
    ]))
    add(["", f"The wake-up row is run with {EARLY_PHASE}. {OTHER_PHASES}", ""])
    add(["The two modes in one run at typ (``modes`` bench): the outphasing mode at 60 degrees, a sleep in "
         "which MODE rises, and the single-branch mode.", ""])
    add(corner_table(run, bounds, [
        ("Outphasing mode at 60°, output power", "modes", "outphase_pout_dbm", "dBm"),
        ("Outphasing mode at 60°, supply power", "modes", "outphase_ptot_mw", "mW"),
        ("Outphasing mode at 60°, total efficiency", "modes", "outphase_te_pct", "%"),
        ("Single-branch mode, output power", "modes", "single_pout_dbm", "dBm"),
        ("Single-branch mode, supply power", "modes", "single_ptot_mw", "mW"),
        ("Single-branch mode, total efficiency", "modes", "single_te_pct", "%"),
        ("Ratio of total efficiencies, single-branch to outphasing", "modes", "te_ratio", ""),
    ]))

    add(["", "Mismatch", "--------", "",
         "Fixed-seed samples of the run. The null row asks that 38 of 40 samples at slow_cold reach 25 dB.", ""])
    add(sample_table(run, [
        ("Null at 90°, whole circuit, extracted core", "null", "slow_cold", "null_db", "dB"),
        ("Null at 90°, model", "modelnull", "slow_cold", "null_db", "dB"),
    ] + [
        (f"Dead time, branch {branch} {label} edge", "branch", corner, f"dead{branch}_{edge}_ps", "ps")
        for corner in ("fast_hot", "slow_cold") for branch in (1, 2)
        for edge, label in (("rise", "rising"), ("fall", "falling"))
    ]))
    add(["", ".. image:: datasheet_null.png", "   :alt: null at 90 degrees over the mismatch samples", "",
         "Null at 90 degrees over the 40 samples at slow_cold, sorted, for the whole circuit and for the model.",
         ""])

    add(["Blocks", "------", "", "Block schematics on their own benches.", ""])
    add(corner_table(run, bounds, [
        ("Receiver bias loop phase margin", "rxloop", "pm_deg", "degrees"),
        ("Receiver start-up", "rxstart", "start_ns", "ns"),
        ("Combiner back-off at 60° with ideal drives", "combiner", "backoff60_db", "dB"),
    ]))

    add(["", "Model", "-----", "",
         "The model (``placo/model.py``) takes its parameters from block runs on the extracted core at each "
         "corner and is compared with the whole circuit in the same bench. The jitter is an estimate from "
         "``.noise`` of one branch's driver chains at mid-swing, because ngspice has no periodic noise analysis.",
         ""])
    add(corner_table(run, bounds, [
        ("Output power at 0°", "model", "model_pout0_dbm", "dBm"),
        ("Drain efficiency at 0°", "model", "model_de0_pct", "%"),
        ("Drain efficiency at 60°", "model", "model_de60_pct", "%"),
        ("Back-off at 60°", "model", "model_backoff60_db", "dB"),
        ("Back-off at 75°", "model", "model_backoff75_db", "dB"),
        ("Null at 90°, no mismatch", "model", "model_null_db", "dB"),
        ("Error against the whole circuit at 30°", "model", "err30_db", "dB"),
        ("Error against the whole circuit at 60°", "model", "err60_db", "dB"),
        ("Error against the whole circuit at 75°", "model", "err75_db", "dB"),
        ("Output power in single-branch mode", "single", "model_single_dbm", "dBm"),
        ("Error against the whole circuit in single-branch mode", "single", "err_single_db", "dB"),
        ("Driver jitter, estimate from .noise", "model", "jitter_estimate_fs", "fs rms"),
    ]))

    add(["", "Layout", "------", "",
         "The core (both branches' drivers and output pairs with the gate clamps) is drawn and passes the kit's "
         "DRC and LVS in ``signoff/core.toml``. The picture is written by ``scripts/layout_plot.py``.", "",
         ".. image:: core_layout.png", "   :alt: layout of the core", ""])

    add(["Open rows", "---------", "",
         "These rows of ``signoff/pending`` are not met, each with the best figure that the run printed and the "
         "reason.", ""])
    opened = [[key, best_figure(run, key), reason] for key, reason in pending_rows(HERE.parent)]
    if opened:
        add(list_table(["Row", "Best figure", "Reason"], opened, [22, 28, 50]))
    else:
        add(["None."])
    add([""])
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("project", type=Path, help="the checkout that ran the sign-off")
    parser.add_argument("--doc", type=Path, default=HERE.parent / "doc", help="where the sheet and plots go")
    arguments = parser.parse_args(argv)
    try:
        run = Run(arguments.project)
        os.chdir(run.project)
        text = sheet(run)
        plot_angle(run, arguments.doc / "datasheet_angle.png")
        plot_wake(run, arguments.doc / "datasheet_wake.png")
        plot_null(run, arguments.doc / "datasheet_null.png")
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    (arguments.doc / "datasheet.rst").write_text(text)
    print(f"datasheet: {arguments.doc / 'datasheet.rst'} from the {run.name}")


if __name__ == "__main__":
    main()
